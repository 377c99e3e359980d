# hv_switch generator tests

import re
from pathlib import Path

import pytest

import klayout.db as klayout_db

from primitive_runs import draw, netlist as write_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

ACTIVE = (1, 0)
GATE_POLY = (5, 0)
PORT_LAYERS = {(8, 25): "Metal1", (10, 25): "Metal2"}

GOOD = ["hv_switch_n1", "hv_switch_n3", "hv_switch_p4", "hv_switch_p5"]
REFUSED = {
    "hv_switch_zero_fingers": "fingers 0 is below the minimum 1",
    "hv_switch_narrow": "w 0.25 is below the minimum 0.30",
    "hv_switch_nokit": "type 'nokit_nmos' is not nmos or pmos",
    "hv_switch_no_width": "missing parameter 'w'",
}
SWEEP = {
    "hv_switch_n2": ("nmos", 2, 2.0),
    "hv_switch_n8": ("nmos", 8, 1.0),
    "hv_switch_p2": ("pmos", 2, 2.0),
    "hv_switch_p8": ("pmos", 8, 1.0),
}


def parameters(case):
    """The dict of a parameter file, read as Tcl writes it."""
    text = (CASES / f"{case}.params").read_text()
    generator, body = re.fullmatch(r"\s*(\w+)\s*\{(.*)\}\s*", text, re.S).groups()
    assert generator == "hv_switch"
    words = body.split()
    return dict(zip(words[::2], words[1::2]))


def build(cell, params, out):
    return draw(out, cell, "hv_switch", params)


def netlist(cell, params=None):
    return write_netlist(ROOT, cell, "hv_switch", params)


def device_line(text):
    """The single device line of a subcircuit, as a dict of its parameters."""
    lines = [line for line in text.splitlines() if line.strip()]
    assert lines[0].split()[2:] == ["d", "g", "s", "b"], lines[0]
    assert lines[-1].startswith(".ends")
    assert len(lines) == 3, "expected one device and no dummies"
    words = lines[1].split()
    assert words[1:5] == ["d", "g", "s", "b"]
    values = dict(word.split("=") for word in words[6:])
    return words[5], values


def microns(value):
    assert value.endswith("u"), value
    return float(value[:-1])


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    """Each good case's GDS, drawn once for the module."""
    out = tmp_path_factory.mktemp("hv_switch")
    drawn = {}
    for case in GOOD:
        result = build(case, CASES / f"{case}.params", out)
        assert result.returncode == 0, result.stdout + result.stderr
        drawn[case] = out / f"{case}.gds"
        assert drawn[case].is_file()
    return drawn


@pytest.mark.parametrize("case", GOOD)
def test_layout_fingers(case, layouts):
    p = parameters(case)
    layout = klayout_db.Layout()
    layout.read(str(layouts[case]))
    top = layout.top_cell()
    dbu = layout.dbu

    # count the gates over active
    def region(layer):
        return klayout_db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
    gates = list((region(GATE_POLY) & region(ACTIVE)).each())
    expected = int(p["fingers"]) + 2 * int(p["dummies"])
    print(f"{case}: {len(gates)} gates over active, {expected} expected", flush=True)
    assert len(gates) == expected

    # check each gate's width and length
    for gate in gates:
        box = gate.bbox()
        assert gate.is_box()
        assert box.height() * dbu == pytest.approx(float(p["w"]), abs=1e-4)
        assert box.width() * dbu == pytest.approx(float(p["l"]), abs=1e-4)

    # check the port labels on metal in the top cell
    ports = {}
    for layer, name in PORT_LAYERS.items():
        for shape in top.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                ports[shape.text.string] = name
    print(f"{case}: ports {sorted(ports)}", flush=True)
    assert sorted(ports) == ["b", "d", "g", "s"]


@pytest.mark.parametrize("case", GOOD)
def test_netlist_sizes(case):
    p = parameters(case)
    result = netlist(case, CASES / f"{case}.params")
    assert result.returncode == 0, result.stderr
    model, values = device_line(result.stdout)
    print(f"{case}: {model} {values}", flush=True)
    assert model == f"sg13_hv_{p['type']}"
    assert int(values["ng"]) == int(p["fingers"])
    assert microns(values["w"]) == pytest.approx(float(p["w"]) * int(p["fingers"]))
    assert microns(values["l"]) == pytest.approx(float(p["l"]))
    assert values["m"] == "1"


@pytest.mark.parametrize("cell", sorted(SWEEP))
def test_sweep_netlists(cell):
    kind, fingers, width = SWEEP[cell]
    result = netlist(cell)
    assert result.returncode == 0, result.stderr
    model, values = device_line(result.stdout)
    print(f"{cell}: {model} {values}", flush=True)
    assert model == f"sg13_hv_{kind}"
    assert int(values["ng"]) == fingers
    assert microns(values["w"]) == pytest.approx(width * fingers)


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_build_refuses(case, tmp_path):
    result = build(case, CASES / f"{case}.params", tmp_path)
    print(f"{case}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1:]}", flush=True)
    assert result.returncode != 0
    assert f"hv_switch: {REFUSED[case]}" in result.stderr
    assert not (tmp_path / f"{case}.gds").exists()


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_netlist_refuses(case):
    result = netlist(case, CASES / f"{case}.params")
    print(f"{case}: exit {result.returncode}, {result.stderr.strip()}", flush=True)
    assert result.returncode != 0
    assert f"hv_switch: {REFUSED[case]}" in result.stderr
    assert result.stdout == ""
