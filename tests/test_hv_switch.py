# hv_switch generator tests

import pytest

from layout_probe import ACTIV, GATPOLY, METAL1_TEXT, METAL2_TEXT, labels, read, region
from primitive_runs import (CASES, ROOT, case_parameters, check_draw_refused, check_netlist_refused, draw,
                            draw_each, microns, netlist as write_netlist)

PORT_LAYERS = {METAL1_TEXT: "Metal1", METAL2_TEXT: "Metal2"}

GOOD = ["hv_switch_n1", "hv_switch_n3", "hv_switch_p4", "hv_switch_p5"]
REFUSED = {
    "hv_switch_zero_fingers": "fingers 0 is below the minimum 1",
    "hv_switch_narrow": "w 0.25 is below the minimum 0.30",
    "hv_switch_nokit": "type 'nokit_nmos' is not nmos or pmos",
    "hv_switch_no_width": "missing parameter 'w'",
}
SWEEP = {
    "hv_switch_n2": ("nmos", 2, 2.0, 0.45),
    "hv_switch_n8": ("nmos", 8, 1.0, 0.45),
    "hv_switch_p2": ("pmos", 2, 2.0, 0.45),
    "hv_switch_p8": ("pmos", 8, 1.0, 0.45),
    "hv_switch_n4_rated": ("nmos", 4, 2.0, 0.6),
    "hv_switch_p4_rated": ("pmos", 4, 2.0, 0.5),
    "hv_switch_n2_long": ("nmos", 2, 1.0, 3.0),
}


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


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    """Each good case's GDS, drawn once for the module."""
    out = tmp_path_factory.mktemp("hv_switch")
    return draw_each(out, "hv_switch", {case: CASES / f"{case}.params" for case in GOOD})


@pytest.mark.parametrize("case", GOOD)
def test_layout_fingers(case, layouts):
    p = case_parameters(case, "hv_switch")
    layout = read(layouts[case])
    dbu = layout.dbu

    # count the gates over active
    gates = list((region(layout, GATPOLY) & region(layout, ACTIV)).each())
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
    ports = {text: name for layer, name in PORT_LAYERS.items() for text in labels(layout, layer)}
    print(f"{case}: ports {sorted(ports)}", flush=True)
    assert sorted(ports) == ["b", "d", "g", "s"]


@pytest.mark.parametrize("case", GOOD)
def test_netlist_sizes(case):
    p = case_parameters(case, "hv_switch")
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
    kind, fingers, width, length = SWEEP[cell]
    result = netlist(cell)
    assert result.returncode == 0, result.stderr
    model, values = device_line(result.stdout)
    print(f"{cell}: {model} {values}", flush=True)
    assert model == f"sg13_hv_{kind}"
    assert int(values["ng"]) == fingers
    assert microns(values["w"]) == pytest.approx(width * fingers)
    assert microns(values["l"]) == pytest.approx(length)


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_build_refuses(case, tmp_path):
    result = build(case, CASES / f"{case}.params", tmp_path)
    check_draw_refused(f"{case}:", result, f"hv_switch: {REFUSED[case]}", tmp_path / f"{case}.gds")


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_netlist_refuses(case):
    result = netlist(case, CASES / f"{case}.params")
    check_netlist_refused(f"{case}:", result, f"hv_switch: {REFUSED[case]}")
