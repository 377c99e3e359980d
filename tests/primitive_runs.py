# Generator runs for tests

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def tcl_dict(parameters):
    return " ".join(f"{key} {{{value}}}" for key, value in parameters.items())


def parameter_file(folder, cell, generator, parameters):
    """A parameter file for build.tcl and netlist.tcl, or None for the sweep."""
    if parameters is None or isinstance(parameters, Path):
        return parameters
    path = Path(folder) / f"{cell}.params"
    path.write_text(f"{generator} {{{tcl_dict(parameters)}}}\n")
    return path


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not installed")


def draw(folder, cell, generator, parameters=None):
    """Draw one instance in Magic into folder, from the sweep or from parameters."""
    require("magic")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, CELL=cell, OUT=str(folder))
    path = parameter_file(folder, cell, generator, parameters)
    if path is not None:
        environment["PARAMS"] = str(path)
    print(f"drawing {cell} {parameters if parameters is not None else 'from the sweep'}", flush=True)
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(ROOT / "primitives" / "build.tcl")],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=300,
        stdin=subprocess.DEVNULL)


def netlist(folder, cell, generator, parameters=None):
    """Write one instance's subcircuit with netlist.tcl."""
    require("tclsh")
    command = ["tclsh", str(ROOT / "primitives" / "netlist.tcl"), cell]
    path = parameter_file(folder, cell, generator, parameters)
    if path is not None:
        command.append(str(path))
    print(f"netlisting {cell}", flush=True)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
