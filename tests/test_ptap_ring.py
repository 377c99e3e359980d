# Tests of the ptap_ring generator

from pathlib import Path

import klayout.db as kdb
import pytest

from primitive_runs import draw, netlist

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

ACTIV = (1, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)

SMALL = {"width": 4.0, "height": 4.0, "ring": 0.5, "device": "sg13_hv_nmos"}
LARGE = {"width": 40.0, "height": 25.0, "ring": 1.0, "device": "sg13_hv_nmos"}
ODD = {"width": 7.777, "height": 3.141, "ring": 0.777, "x": -1.234, "y": 0.567,
       "net": "gnd_ring", "device": "sg13_hv_nmos"}
ODD_MINIMUM = {"width": 2.133, "height": 2.557, "ring": 0.363, "x": 0.013, "y": -0.027,
               "device": "sg13_hv_nmos"}
BARE = {"width": 13.337, "height": 2.719, "ring": 1.013, "x": 3.333, "y": -7.777, "net": "sub"}
BARE_MINIMUM = {"width": 0.603, "height": 0.601, "ring": 0.362, "x": 0.011, "y": 0.022}

CASES = {
    "small": SMALL,
    "large": LARGE,
    "odd": ODD,
    "odd_minimum": ODD_MINIMUM,
    "bare": BARE,
    "bare_minimum": BARE_MINIMUM,
}

REFUSED = {
    "zero_width": ({"width": 0, "height": 4.0}, "ptap_ring: width 0 is below the minimum 0.6"),
    "thin_ring": ({"width": 4.0, "height": 4.0, "ring": 0.2},
                  "ptap_ring: ring 0.2 is below the minimum 0.36"),
    "missing_width": ({"height": 4.0}, "ptap_ring: missing parameter 'width'"),
    "text_height": ({"width": 4.0, "height": "tall"}, "ptap_ring: height 'tall' is not a number"),
    "text_x": ({"width": 4.0, "height": 4.0, "x": "left"}, "ptap_ring: x 'left' is not a number"),
    "unknown_key": ({"width": 4.0, "height": 4.0, "rings": 2},
                    "ptap_ring: unknown parameter 'rings'"),
    "unknown_device": ({"width": 4.0, "height": 4.0, "device": "sg13_lv_nmos"},
                       "ptap_ring: device 'sg13_lv_nmos' is not one of none, sg13_hv_nmos"),
    "too_narrow_for_device": ({"width": 2.0, "height": 4.0, "device": "sg13_hv_nmos"},
                        "ptap_ring: width 2.0 is below the minimum 2.13 that encloses sg13_hv_nmos"),
    "net_on_device_port": ({"width": 4.0, "height": 4.0, "net": "s", "device": "sg13_hv_nmos"},
                           "ptap_ring: net 's' is also a port of the enclosed sg13_hv_nmos"),
    "net_with_space": ({"width": 4.0, "height": 4.0, "net": "v ss"},
                "ptap_ring: net 'v ss' is not a plain net name"),
}


def run_build(folder, cell, parameters=None):
    return draw(folder, cell, "ptap_ring", parameters)


def run_netlist(folder, cell, parameters=None):
    return netlist(folder, cell, "ptap_ring", parameters)


def grid(value):
    return round(value / GRID) * GRID


def region(layout, layer):
    index = layout.find_layer(*layer)
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def ring_polygon(layout, layer):
    return max(region(layout, layer).each(), key=lambda polygon: polygon.bbox().area())


def labels(layout, layer):
    index = layout.find_layer(*layer)
    found = {}
    for shape in layout.top_cell().shapes(index).each():
        if shape.is_text():
            found[shape.text_string] = shape.text.trans.disp.to_dtype(layout.dbu)
    return found


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ptap_ring")
    built = {}
    for name, parameters in CASES.items():
        cell = f"ring_{name}"
        result = run_build(folder, cell, parameters)
        assert result.returncode == 0, result.stdout + result.stderr
        layout = kdb.Layout()
        layout.read(str(folder / f"{cell}.gds"))
        built[name] = layout
    return built


@pytest.mark.parametrize("name", CASES)
def test_outer_size(layouts, name):
    parameters = CASES[name]
    layout = layouts[name]
    box = ring_polygon(layout, ACTIV).bbox().to_dtype(layout.dbu)
    ring = parameters["ring"]
    x = parameters.get("x", 0)
    y = parameters.get("y", 0)

    # compare with the parameters, allowing for the 5 nm snap of each
    tolerance = 3 * GRID / 2 + 1e-6
    expected_width = parameters["width"] + 2 * ring
    expected_height = parameters["height"] + 2 * ring
    print(f"{name}: ring outer {box.width():.3f} x {box.height():.3f} um, "
          f"expected {expected_width:.3f} x {expected_height:.3f} um")
    assert box.width() == pytest.approx(expected_width, abs=tolerance)
    assert box.height() == pytest.approx(expected_height, abs=tolerance)
    assert box.left == pytest.approx(x - ring, abs=2 * GRID + 1e-6)
    assert box.bottom == pytest.approx(y - ring, abs=2 * GRID + 1e-6)

    # check that the snapped sizes add up exactly
    snapped_width = grid(parameters["width"]) + 2 * grid(ring)
    snapped_height = grid(parameters["height"]) + 2 * grid(ring)
    assert box.width() == pytest.approx(snapped_width, abs=1e-6)
    assert box.height() == pytest.approx(snapped_height, abs=1e-6)


@pytest.mark.parametrize("name", CASES)
def test_ring_closed(layouts, name):
    parameters = CASES[name]
    layout = layouts[name]

    # check the diffusion and the metal1 each form one loop with one hole
    for layer in (ACTIV, METAL1):
        ring = ring_polygon(layout, layer)
        print(f"{name}: layer {layer[0]}/{layer[1]} ring has {ring.holes()} hole(s)")
        assert ring.holes() == 1

    # check the hole is the inner box
    ring = ring_polygon(layout, ACTIV)
    hole = kdb.Polygon(list(ring.each_point_hole(0))).bbox().to_dtype(layout.dbu)
    print(f"{name}: hole {hole.width():.3f} x {hole.height():.3f} um")
    assert hole.width() == pytest.approx(grid(parameters["width"]), abs=1e-6)
    assert hole.height() == pytest.approx(grid(parameters["height"]), abs=1e-6)


@pytest.mark.parametrize("name", CASES)
def test_ports_on_metal1(layouts, name):
    parameters = CASES[name]
    layout = layouts[name]
    net = parameters.get("net", "vss")
    expected = {net, "d", "g", "s"} if "device" in parameters else {net}

    # check the labels and that each sits on metal1
    found = labels(layout, METAL1_TEXT)
    print(f"{name}: labels {sorted(found)}")
    assert set(found) == expected
    metal = region(layout, METAL1)
    for text, point in found.items():
        probe = kdb.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001)
        assert not (metal & kdb.Region(probe.to_itype(layout.dbu))).is_empty(), text

    # check the net label is on the ring, below the inner box
    assert found[net].y < parameters.get("y", 0)


@pytest.mark.parametrize("name", CASES)
def test_netlist(tmp_path, name):
    parameters = CASES[name]
    net = parameters.get("net", "vss")
    result = run_netlist(tmp_path, "ring_cell", parameters)
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    lines = result.stdout.splitlines()

    # check the ports and the device
    if "device" in parameters:
        assert lines[0] == f".subckt ring_cell d g s {net}"
        assert lines[1] == f"XM1 d g s {net} sg13_hv_nmos w=1u l=0.45u ng=1 m=1"
    else:
        assert lines[0] == f".subckt ring_cell {net}"
    assert lines[-1] == ".ends ring_cell"


def test_sweep_instances(tmp_path):
    for cell, parameters in (("ptap_ring_small", SMALL), ("ptap_ring_large", LARGE)):

        # check the sweep line draws the expected ring
        result = run_build(tmp_path, cell)
        assert result.returncode == 0, result.stdout + result.stderr
        layout = kdb.Layout()
        layout.read(str(tmp_path / f"{cell}.gds"))
        box = ring_polygon(layout, ACTIV).bbox().to_dtype(layout.dbu)
        print(f"{cell}: ring outer {box.width():.3f} x {box.height():.3f} um")
        assert box.width() == pytest.approx(parameters["width"] + 2 * parameters["ring"])
        assert box.height() == pytest.approx(parameters["height"] + 2 * parameters["ring"])

        # check the sweep line writes the device
        result = run_netlist(tmp_path, cell)
        assert result.returncode == 0, result.stderr
        assert "XM1 d g s vss sg13_hv_nmos w=1u l=0.45u" in result.stdout


@pytest.mark.parametrize("case", REFUSED)
def test_refused_by_build(tmp_path, case):
    parameters, message = REFUSED[case]
    result = run_build(tmp_path, "ring_refused", parameters)
    print(f"{case}: build exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "ring_refused.gds").exists()


@pytest.mark.parametrize("case", REFUSED)
def test_refused_by_netlist(tmp_path, case):
    parameters, message = REFUSED[case]
    result = run_netlist(tmp_path, "ring_refused", parameters)
    print(f"{case}: netlist exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
