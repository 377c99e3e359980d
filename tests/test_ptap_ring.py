# Tests of the ptap_ring generator

import klayout.db as kdb
import pytest

from layout_probe import (ACTIV, check_outer_size, check_ports_on_metal1, check_ring_loops, check_sweep_ring,
                          hole_box, reach, read, region, ring_polygon)
from primitive_runs import (CASES as CASES_FOLDER, check_draw_refused, check_netlist_refused, check_refused, draw,
                            draw_each, netlist)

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


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ptap_ring")
    return {name: read(path) for name, path in draw_each(folder, "ptap_ring", CASES, prefix="ring_").items()}


@pytest.mark.parametrize("name", CASES)
def test_outer_size(layouts, name):
    check_outer_size(name, layouts[name], CASES[name])


@pytest.mark.parametrize("name", CASES)
def test_ring_closed(layouts, name):
    check_ring_loops(name, layouts[name], CASES[name])


@pytest.mark.parametrize("name", CASES)
def test_ports_on_metal1(layouts, name):
    parameters = CASES[name]
    check_ports_on_metal1(name, layouts[name], parameters, parameters.get("net", "vss"))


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
        check_sweep_ring(cell, read(tmp_path / f"{cell}.gds"), parameters)

        # check the sweep line writes the device
        result = run_netlist(tmp_path, cell)
        assert result.returncode == 0, result.stderr
        assert "XM1 d g s vss sg13_hv_nmos w=1u l=0.45u" in result.stdout


@pytest.mark.parametrize("case", REFUSED)
def test_refused_by_build(tmp_path, case):
    parameters, message = REFUSED[case]
    result = run_build(tmp_path, "ring_refused", parameters)
    check_draw_refused(f"{case}: build", result, message, tmp_path / "ring_refused.gds")


@pytest.mark.parametrize("case", REFUSED)
def test_refused_by_netlist(tmp_path, case):
    parameters, message = REFUSED[case]
    result = run_netlist(tmp_path, "ring_refused", parameters)
    check_netlist_refused(f"{case}: netlist", result, message)


# Inner boxes against LU.b, from parameter files in tests/cases
LATCHUP_REFUSED = {
    "ptap_ring_lu_far": "ptap_ring: inner box 50.0 x 50.0 leaves sg13_hv_nmos 25 um from the ring, "
                        "above the 20.0 um of LU.b",
    "ptap_ring_lu_past": "ptap_ring: inner box 40.01 x 60.0 leaves sg13_hv_nmos 20.005 um from the ring, "
                         "above the 20.0 um of LU.b",
}


@pytest.mark.parametrize("case", sorted(LATCHUP_REFUSED))
def test_latchup_reach_refused(tmp_path, case):
    path = CASES_FOLDER / f"{case}.params"

    # check both the drawing and the netlist refuse the box
    for run in (run_build, run_netlist):
        check_refused(f"{case}: {run.__name__}", run(tmp_path, case, path), LATCHUP_REFUSED[case])


def test_latchup_reach_at_limit(tmp_path):
    case = "ptap_ring_lu_edge"
    path = CASES_FOLDER / f"{case}.params"

    # check a box whose centre lies exactly 20 um from the ring is drawn
    result = run_build(tmp_path, case, path)
    assert result.returncode == 0, result.stdout + result.stderr
    layout = read(tmp_path / f"{case}.gds")
    ring = ring_polygon(layout, ACTIV)
    hole = hole_box(ring).to_dtype(layout.dbu)

    # measure the farthest device diffusion from the ring by hand
    inside = region(layout, ACTIV) - kdb.Region(ring)
    device = inside.bbox().to_dtype(layout.dbu)
    distance = reach(hole)
    print(f"{case}: hole {hole.width():.3f} x {hole.height():.3f} um, device {device}, reach {distance:.3f} um",
          flush=True)
    assert device.contains(hole.center())
    assert distance == pytest.approx(20.0, abs=1e-6)
    result = run_netlist(tmp_path, case, path)
    assert result.returncode == 0, result.stderr
