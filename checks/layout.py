# Layout check frame

import argparse
import os
import subprocess
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_FILE = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


class CheckError(Exception):
    pass


def place(point):
    return f"({point[0]:.3f}, {point[1]:.3f}) um"


# Kit layers and sweep

def kit_layers(needed, path=LAYER_FILE):
    """Layer name to (layer, datatype) from the kit's layer properties, refusing a file without the needed names."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"kit layer file {path} not read: {error}") from None
    layers = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = (entry.findtext("source") or "").split("@")[0]
        layer, _, datatype = source.partition("/")
        if name and layer.isdigit() and datatype.isdigit():
            layers[name] = (int(layer), int(datatype))
    missing = [name for name in needed if name not in layers]
    if missing:
        raise CheckError(f"kit layer file {path} has no {', '.join(missing)}")
    return layers


def tclsh(arguments, **options):
    try:
        return subprocess.run(["tclsh", *arguments], capture_output=True, text=True, timeout=60, **options)
    except FileNotFoundError:
        raise CheckError("tclsh is not installed") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"tclsh {' '.join(arguments)} took over 60 s") from None


def sweep_cells():
    result = tclsh([str(ROOT / "primitives" / "cells.tcl")])
    if result.returncode != 0:
        raise CheckError(f"cells.tcl failed: {result.stderr.strip()}")
    cells = result.stdout.split()
    if not cells:
        raise CheckError("cells.tcl listed no sweep cells")
    return cells


# GDS

def read_gds(path, cell):
    """The layout of one cell's GDS, refusing a missing or unreadable file and any top cell but the one cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} is not a readable GDS: {str(error).splitlines()[0]}") from None
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise CheckError(f"{path} holds top cells {tops}, not the one cell '{cell}'")
    return layout


def read_cell(path, cell, layers):
    """The layout of one cell's GDS as read_gds gives it, refusing also no shapes and layers the kit does not have."""
    layout = read_gds(path, cell)

    # refuse layers that the kit does not define
    known = set(layers.values())
    unknown = sorted({(info.layer, info.datatype) for info in layout.layer_infos()} - known)
    if unknown:
        names = ", ".join(f"{layer}/{datatype}" for layer, datatype in unknown)
        raise CheckError(f"{path} has layers {names} that the kit's {LAYER_FILE.name} does not define")
    if layout.top_cell().bbox().empty():
        raise CheckError(f"{path}: cell '{cell}' is empty")
    return layout


def region(layout, layer):
    """The merged shapes of one (layer, datatype) under the top cell, empty where the layer is absent."""
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


# Command line

def check_cells(name, description, needed, judge, argv=None, options=(), refuse=None, cell_times=True):
    """Judge each cell and print its lines, and return 0 when all pass, 1 when one fails, 2 when one is not checked.

    judge(cell, path, layers, arguments) gives the cell's lines and whether it
    passes, or raises CheckError when it cannot judge the cell. options are
    further (flag, help) pairs, and refuse(arguments, cells) raises CheckError
    for arguments that the check does not take.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--gds-dir", default=str(ROOT / "build" / "gds"))
    for flag, text in options:
        parser.add_argument(flag, help=text)
    parser.add_argument("cells", nargs="*", metavar="CELL")
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    # read the kit's layers and list the cells
    try:
        layers = kit_layers(needed)
        cells = arguments.cells or sweep_cells()
        if refuse is not None:
            refuse(arguments, cells)
    except CheckError as error:
        print(f"{name}: error: {error}", flush=True)
        return 2

    # check each cell
    failed = []
    broken = []
    for cell in cells:
        began = time.monotonic()
        try:
            lines, passed = judge(cell, Path(arguments.gds_dir) / f"{cell}.gds", layers, arguments)
        except CheckError as error:
            print(f"{name}: {cell}: error: {error}", flush=True)
            broken.append(cell)
            continue
        if cell_times:
            lines[-1] += f" ({time.monotonic() - began:.1f} s)"
        for line in lines:
            print(f"{name}: {line}", flush=True)
        if not passed:
            failed.append(cell)

    # sum up
    passed = len(cells) - len(failed) - len(broken)
    print(f"{name}: {passed} of {len(cells)} cells pass, {len(failed)} fail, {len(broken)} not checked, "
          f"{time.monotonic() - start:.1f} s", flush=True)
    if broken:
        return 2
    return 1 if failed else 0
