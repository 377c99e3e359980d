# mim_array generator tests

import pathlib
import subprocess

import klayout.db as db
import pytest

from layout_probe import MIM, TOPMETAL1, TOPMETAL1_TEXT
from primitive_runs import (check_draw_refused, check_netlist_refused, draw, netlist as write_netlist, sweep_cells,
                            tcl_dict)

ROOT = pathlib.Path(__file__).resolve().parents[1]


def sweep_parameters(cell):
    """Return a sweep instance's parameters as the sweep gives them"""
    script = (
        f"source {ROOT}/primitives/sweep.tcl\n"
        f"dict for {{key value}} [lindex [jabs::instance {cell}] 1] {{\n"
        "    puts \"$key $value\"\n"
        "}\n"
    )
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60, check=True)
    return dict(line.split(" ", 1) for line in result.stdout.splitlines())


def build(folder, cell, parameters=None):
    return draw(folder, cell, "mim_array", parameters)


def netlist(folder, cell, parameters=None):
    return write_netlist(folder, cell, "mim_array", parameters)


def assignment(parameters):
    """Return the netlist writer's group of each active unit, bottom row first"""
    script = (
        f"source {ROOT}/primitives/lib.tcl\n"
        f"source {ROOT}/primitives/mim_array.tcl\n"
        f"foreach row [jabs::mim_array_assignment [jabs::mim_array_check {{{tcl_dict(parameters)}}}]] {{\n"
        "    puts [join $row]\n"
        "}\n"
    )
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60, check=True)
    return [[int(group) for group in row.split()] for row in result.stdout.splitlines()]


def read_units(path):
    """Return each MIM's box in um and the port of its top plate, or None for a dummy"""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top_metal = db.Region(top.begin_shapes_rec(layout.layer(*TOPMETAL1))).merged()

    # collect the top plate labels
    labels = []
    shapes = top.begin_shapes_rec(layout.layer(*TOPMETAL1_TEXT))
    while not shapes.at_end():
        if shapes.shape().is_text():
            text = shapes.shape().text.transformed(shapes.trans())
            labels.append((text.string, db.Point(text.x, text.y)))
        shapes.next()

    # name each TopMetal1 piece by the label on it
    pieces = []
    for polygon in top_metal.each():
        names = [name for name, point in labels if polygon.inside(point)]
        pieces.append((polygon, names[0] if names else None))

    units = []
    for polygon in db.Region(top.begin_shapes_rec(layout.layer(*MIM))).each():
        box = polygon.bbox()
        owners = [name for piece, name in pieces if piece.inside(box.center())]
        units.append((box.to_dtype(layout.dbu), owners[0] if owners else None))
    return units


def unit_lines(text):
    """Count the cap_cmim lines of each group in a subcircuit"""
    counts = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XC"):
            assert fields[3] == "cap_cmim", line
            group = fields[1][1:]
            assert fields[2] == f"b{group}", line
            counts[group] = counts.get(group, 0) + 1
    return counts


def expected_counts(groups):
    flat = [group for row in groups for group in row]
    return {str(group): flat.count(group) for group in sorted(set(flat))}


def check_instance(folder, cell, parameters, from_sweep):
    print(f"\n{cell}: {tcl_dict(parameters)}")
    dummy = int(parameters.get("dummy", 1))
    rows, columns, unit = int(parameters["rows"]), int(parameters["columns"]), float(parameters["unit"])
    groups = assignment(parameters)

    # draw the layout
    result = build(folder, cell, None if from_sweep else parameters)
    assert result.returncode == 0, result.stdout + result.stderr
    units = read_units(folder / f"{cell}.gds")
    active = [(box, name) for box, name in units if name is not None]
    print(f"  layout: {len(units)} MIM units, {len(active)} active")
    assert len(units) == (rows + 2 * dummy) * (columns + 2 * dummy)
    assert len(active) == rows * columns
    for box, _ in units:
        assert box.width() == pytest.approx(unit) and box.height() == pytest.approx(unit)

    # write the netlist
    result = netlist(folder, cell, None if from_sweep else parameters)
    assert result.returncode == 0, result.stderr
    ports = ["t1", "b1"] + (["t2", "b2"] if int(parameters["groups"]) == 2 else []) + (["dum"] if dummy else [])
    assert result.stdout.splitlines()[0].split() == [".subckt", cell] + ports
    counts = unit_lines(result.stdout)
    print(f"  netlist: unit lines per group {counts}")
    assert counts == expected_counts(groups)
    assert f"w={unit:g}u l={unit:g}u" in result.stdout

    # Match the layout's groups, by top plate connectivity, to the writer's assignment
    layout_counts = {}
    for _, name in active:
        layout_counts[name[1:]] = layout_counts.get(name[1:], 0) + 1
    assert layout_counts == counts

    if int(parameters["groups"]) == 2:
        check_centroids(active, groups)


def check_centroids(active, groups):
    rows, columns = len(groups), len(groups[0])

    # check the writer's assignment
    for group in (1, 2):
        places = [(row, column) for row in range(rows) for column in range(columns) if groups[row][column] == group]
        row_mean = sum(row for row, _ in places) / len(places)
        column_mean = sum(column for _, column in places) / len(places)
        print(f"  assignment: group {group} centroid at row {row_mean:g} column {column_mean:g}")
        assert row_mean == pytest.approx((rows - 1) / 2)
        assert column_mean == pytest.approx((columns - 1) / 2)

    # check the layout, in um from the active units' centre
    centre_x = sum(box.center().x for box, _ in active) / len(active)
    centre_y = sum(box.center().y for box, _ in active) / len(active)
    xs = sorted({round(box.center().x, 3) for box, _ in active})
    ys = sorted({round(box.center().y, 3) for box, _ in active})
    for group in ("t1", "t2"):
        boxes = [box for box, name in active if name == group]
        x = sum(box.center().x for box in boxes) / len(boxes)
        y = sum(box.center().y for box in boxes) / len(boxes)
        print(f"  layout: {group} centroid {x - centre_x:+.4f} {y - centre_y:+.4f} um from the centre")
        assert x == pytest.approx(centre_x, abs=1e-3) and y == pytest.approx(centre_y, abs=1e-3)
        for box in boxes:
            row, column = ys.index(round(box.center().y, 3)), xs.index(round(box.center().x, 3))
            assert groups[row][column] == int(group[1]), f"unit at row {row} column {column}"


@pytest.mark.parametrize("cell", sweep_cells("mim_array"))
def test_sweep_instance(tmp_path, cell):
    check_instance(tmp_path, cell, sweep_parameters(cell), from_sweep=True)


@pytest.mark.parametrize("parameters", [
    {"unit": 3.0, "rows": 2, "columns": 3, "groups": 2, "dummy": 2, "spacing": 2.0},
    {"unit": 2.0, "rows": 2, "columns": 2, "groups": 2, "dummy": 0, "pattern": "checkerboard"},
    {"unit": 5.5, "rows": 3, "columns": 5, "groups": 2, "pattern": "checkerboard", "x": 10, "y": -5},
    {"unit": 4.0, "rows": 3, "columns": 1, "groups": 1, "dummy": 1},
    {"unit": 4.0, "rows": 2, "columns": 4, "groups": 2, "pattern": "{2 1 1 2} {1 2 2 1}"},
], ids=["dummy2", "minimum_unit", "checkerboard", "one_column", "explicit"])
def test_parameters(tmp_path, parameters):
    check_instance(tmp_path, "mim_array_test", parameters, from_sweep=False)


@pytest.mark.parametrize("parameters, message", [
    ({"unit": 4.0, "rows": 0, "columns": 2}, "mim_array: rows 0 is below the minimum 1"),
    ({"unit": 1.5, "rows": 2, "columns": 2}, "mim_array: unit 1.5 is below the minimum 2.0"),
    ({"unit": 4.0, "rows": 2, "columns": 2, "groups": 3}, "mim_array: groups '3' must be 1 or 2"),
    ({"unit": 4.0, "rows": 2, "columns": 2, "spacing": 1.7}, "mim_array: spacing 1.7 is below the minimum 1.8"),
    ({"rows": 2, "columns": 2}, "mim_array: missing parameter 'unit'"),
    ({"unit": 4.0, "rows": 2, "columns": 3, "groups": 2, "pattern": "checkerboard"},
     "mim_array: pattern puts the centroid of group 1"),
    ({"unit": 4.0, "rows": 2, "columns": 2, "wide": 1}, "mim_array: unknown parameter 'wide'"),
], ids=["zero_rows", "small_unit", "three_groups", "tight_spacing", "missing_unit", "off_centre", "unknown"])
def test_refused(tmp_path, parameters, message):
    print(f"\nrefuse {tcl_dict(parameters)}")
    result = build(tmp_path, "mim_array_bad", parameters)
    check_draw_refused("  build:", result, message, tmp_path / "mim_array_bad.gds")

    result = netlist(tmp_path, "mim_array_bad", parameters)
    check_netlist_refused("  netlist:", result, message)
