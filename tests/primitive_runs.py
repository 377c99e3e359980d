# Generator runs for tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
CASES = ROOT / "tests" / "cases"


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


def draw_each(folder, generator, cases, prefix=""):
    """Draw every case into folder, and return each one's GDS by case."""
    drawn = {}
    for case, parameters in cases.items():
        cell = f"{prefix}{case}"
        result = draw(folder, cell, generator, parameters)
        assert result.returncode == 0, result.stdout + result.stderr
        drawn[case] = Path(folder) / f"{cell}.gds"
        assert drawn[case].is_file(), f"{cell} drew no GDS"
    return drawn


def sweep_cells(generator=None):
    """The sweep instances, of one generator or of all."""
    command = ["tclsh", str(ROOT / "primitives" / "cells.tcl")] + ([generator] if generator else [])
    result = subprocess.run(command, capture_output=True, text=True, timeout=60, check=True)
    return result.stdout.split()


def sweep_generator(cell):
    """The generator of one sweep instance."""
    script = f"source {ROOT / 'primitives' / 'sweep.tcl'}\nputs [lindex [jabs::instance {cell}] 0]\n"
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60, check=True)
    return result.stdout.strip()


def sweep_layouts(folder):
    """Put every sweep cell's GDS into folder, the built one from build/gds or one drawn here, and list the cells."""
    cells = sweep_cells()
    for cell in cells:
        built = ROOT / "build" / "gds" / f"{cell}.gds"
        if built.is_file():
            shutil.copy(built, folder)
            continue
        result = draw(folder, cell, sweep_generator(cell))
        assert result.returncode == 0, result.stdout + result.stderr
    return cells


def case_parameters(case, generator):
    """The dict of a parameter file in tests/cases, read as Tcl writes it."""
    path = CASES / f"{case}.params"
    match = re.fullmatch(r"\s*(\w+)\s*\{(.*)\}\s*", path.read_text(), re.S)
    assert match, f"{path} does not hold a generator and one parameter dict"
    assert match[1] == generator, f"{path} is for {match[1]}, not {generator}"
    words = match[2].split()
    assert len(words) % 2 == 0, f"{path} does not hold pairs of key and value"
    return dict(zip(words[::2], words[1::2]))


def microns(value):
    assert value.endswith("u"), value
    return float(value[:-1])


def check_refused(label, result, message, whole=False):
    """Check that a run stopped with message, and print its exit and its last or whole error output."""
    shown = result.stderr.strip() if whole else result.stderr.strip().splitlines()[-1:]
    print(f"{label} exit {result.returncode}, {shown}", flush=True)
    assert result.returncode != 0
    assert message in result.stderr


def check_draw_refused(label, result, message, gds):
    """Check that a drawing run stopped with message and left no GDS."""
    check_refused(label, result, message)
    assert not Path(gds).exists()


def check_netlist_refused(label, result, message):
    """Check that a netlist run stopped with message and wrote no subcircuit."""
    check_refused(label, result, message, whole=True)
    assert result.stdout == ""


def spice_lines(text):
    """Element and control lines of a SPICE text, continuation lines joined, comments left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


# Numbers as ngspice and signoff print them
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_bench_figures(text, bench, corner):
    """The figures of one bench and corner from the summary line that signoff sim prints."""
    match = re.search(rf"^{bench} {corner}: (.*)$", text, re.M)
    if not match:
        raise AssertionError(f"signoff sim printed no line for bench {bench} at {corner}:\n{text}")
    if "error" in match.group(1).lower():
        raise AssertionError(f"bench {bench} at {corner} failed: {match.group(1)}")
    figures = {name: float(value) for name, value in re.findall(rf"(\w+)=({NUMBER})(?=,|$)", match.group(1))}
    if not figures:
        raise AssertionError(f"bench {bench} at {corner} printed no figures: {match.group(1)}")
    return figures


def xschem_netlist(cell, folder):
    """The netlist that xschem writes for xschem/CELL.sch in batch mode, from the xschem folder."""
    require("xschem")
    command = ["xschem", "-n", "-s", "-q", "--no_x", "--netlist_path", str(folder), f"{cell}.sch"]
    print(f"cd xschem && {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT / "xschem", capture_output=True, text=True, timeout=120,
                            stdin=subprocess.DEVNULL, env=dict(os.environ, DISPLAY=""))
    log = result.stdout + result.stderr
    path = Path(folder) / f"{cell}.spice"
    if result.returncode != 0 or not path.is_file():
        pytest.fail(f"xschem could not netlist {cell}.sch headless (exit {result.returncode}): {log.strip()[-2000:]}")
    text = path.read_text()
    if "IS MISSING" in text or re.search(r"symbol .* not found|not found", log, re.I):
        pytest.fail(f"xschem found no symbol for an instance of {cell}.sch: {log.strip()[-2000:]}")
    return text
