# Tests of the nwell_ring generator

import klayout.db as kdb
import pytest

from layout_probe import (ACTIV, CONT, METAL1, METAL1_TEXT, NWELL, PSD, THICK_GATE_OX, check_outer_size,
                          check_ports_on_metal1, check_ring_loops, check_sweep_ring, hole_box, labels, reach, read,
                          region, ring_polygon, spot)
from primitive_runs import (CASES as CASES_FOLDER, check_draw_refused, check_netlist_refused, check_refused, draw,
                            draw_each, netlist, sweep_cells)

WELL = 0.62
REACH = 20.0

SMALL = {"width": 4.0, "height": 4.0, "ring": 0.5, "device": "sg13_hv_pmos"}
LARGE = {"width": 40.0, "height": 25.0, "ring": 1.0, "device": "sg13_hv_pmos"}
ODD = {"width": 7.777, "height": 3.141, "ring": 0.777, "x": -1.234, "y": 0.567,
       "net": "t", "device": "sg13_hv_pmos"}
DEVICE_MINIMUM = {"width": 1.6, "height": 2.05, "ring": 0.32, "device": "sg13_hv_pmos"}
ODD_MINIMUM = {"width": 1.603, "height": 2.052, "ring": 0.323, "x": 0.013, "y": -0.027,
               "device": "sg13_hv_pmos"}
BARE = {"width": 13.337, "height": 2.719, "ring": 1.013, "x": 3.333, "y": -7.777, "net": "vdd_well"}
BARE_MINIMUM = {"width": 0.39, "height": 0.39, "ring": 0.32}
BARE_ODD_MINIMUM = {"width": 0.391, "height": 0.392, "ring": 0.322, "x": 0.011, "y": 0.022}

CASES = {
    "small": SMALL,
    "large": LARGE,
    "odd": ODD,
    "device_minimum": DEVICE_MINIMUM,
    "odd_minimum": ODD_MINIMUM,
    "bare": BARE,
    "bare_minimum": BARE_MINIMUM,
    "bare_odd_minimum": BARE_ODD_MINIMUM,
}

REFUSED = {
    "narrow": ({"width": 0.385, "height": 4.0}, "nwell_ring: width 0.385 is below the minimum 0.39"),
    "low": ({"width": 4.0, "height": 0.385}, "nwell_ring: height 0.385 is below the minimum 0.39"),
    "thin_ring": ({"width": 4.0, "height": 4.0, "ring": 0.315},
                  "nwell_ring: ring 0.315 is below the minimum 0.32"),
    "narrow_for_device": ({"width": 1.595, "height": 4.0, "device": "sg13_hv_pmos"},
                          "nwell_ring: width 1.595 is below the minimum 1.6 that encloses sg13_hv_pmos"),
    "low_for_device": ({"width": 4.0, "height": 2.045, "device": "sg13_hv_pmos"},
                       "nwell_ring: height 2.045 is below the minimum 2.05 that encloses sg13_hv_pmos"),
    "missing_width": ({"height": 4.0}, "nwell_ring: missing parameter 'width'"),
    "text_height": ({"width": 4.0, "height": "tall"}, "nwell_ring: height 'tall' is not a number"),
    "text_ring": ({"width": 4.0, "height": 4.0, "ring": "wide"}, "nwell_ring: ring 'wide' is not a number"),
    "text_y": ({"width": 4.0, "height": 4.0, "y": "low"}, "nwell_ring: y 'low' is not a number"),
    "unknown_key": ({"width": 4.0, "height": 4.0, "well": 1.0},
                    "nwell_ring: unknown parameter 'well'"),
    "nokit_device": ({"width": 4.0, "height": 4.0, "device": "nokit_pmos"},
                     "nwell_ring: device 'nokit_pmos' is not one of none, sg13_hv_pmos"),
    "nmos_device": ({"width": 4.0, "height": 4.0, "device": "sg13_hv_nmos"},
                    "nwell_ring: device 'sg13_hv_nmos' is not one of none, sg13_hv_pmos"),
    "net_on_gate": ({"width": 4.0, "height": 4.0, "net": "g", "device": "sg13_hv_pmos"},
                    "nwell_ring: net 'g' is also a port of the enclosed sg13_hv_pmos"),
    "net_on_drain": ({"width": 4.0, "height": 4.0, "net": "d", "device": "sg13_hv_pmos"},
                     "nwell_ring: net 'd' is also a port of the enclosed sg13_hv_pmos"),
    "net_with_space": ({"width": 4.0, "height": 4.0, "net": "v dd"},
                       "nwell_ring: net 'v dd' is not a plain net name"),
    "net_with_bracket": ({"width": 4.0, "height": 4.0, "net": "vdd[0]"},
                         "nwell_ring: net 'vdd[0]' is not a plain net name"),
    "empty_net": ({"width": 4.0, "height": 4.0, "net": ""}, "nwell_ring: missing parameter 'net'"),
}

SWEEP = {
    "nwell_ring_small": {"width": 1.6, "height": 2.05, "ring": 0.32, "device": "sg13_hv_pmos"},
    "nwell_ring_large": {"width": 40.0, "height": 60.0, "ring": 1.0, "device": "sg13_hv_pmos"},
    "nwell_ring_t": {"width": 6.0, "height": 2.5, "ring": 0.5, "net": "t", "device": "sg13_hv_pmos"},
}


def run_build(folder, cell, parameters=None):
    return draw(folder, cell, "nwell_ring", parameters)


def run_netlist(folder, cell, parameters=None):
    return netlist(folder, cell, "nwell_ring", parameters)


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nwell_ring")
    return {name: read(path) for name, path in draw_each(folder, "nwell_ring", CASES, prefix="ring_").items()}


@pytest.mark.parametrize("name", CASES)
def test_outer_size(layouts, name):
    check_outer_size(name, layouts[name], CASES[name])


@pytest.mark.parametrize("name", CASES)
def test_ring_closed(layouts, name):
    layout = layouts[name]
    ring, hole = check_ring_loops(name, layout, CASES[name])

    # check the ring is an n-type tie in thick oxide, contacted on every side
    tie = kdb.Region(ring)
    contacts = region(layout, CONT) & tie
    print(f"{name}: {contacts.count()} contact pieces on the ring")
    assert (tie & region(layout, PSD)).is_empty()
    assert (tie - region(layout, THICK_GATE_OX)).is_empty()
    assert (tie - region(layout, METAL1)).is_empty()
    outer = ring.bbox()
    inner = hole.to_itype(layout.dbu)
    sides = {
        "bottom": kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": kdb.Box(outer.left, inner.top, outer.right, outer.top),
        "left": kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
    }
    for side, box in sides.items():
        assert not (contacts & kdb.Region(box)).is_empty(), f"no contact on the {side} side"


@pytest.mark.parametrize("name", CASES)
def test_well_encloses_ring(layouts, name):
    layout = layouts[name]
    ring = ring_polygon(layout, ACTIV)
    well = region(layout, NWELL)

    # check one n-well without holes, 0.62 um past the ring on every side (NW.e1)
    polygons = list(well.each())
    print(f"{name}: {len(polygons)} n-well piece(s), holes {[polygon.holes() for polygon in polygons]}")
    assert len(polygons) == 1
    assert polygons[0].holes() == 0
    margin = round(WELL / layout.dbu)
    expected = ring.bbox().enlarged(margin, margin)
    print(f"{name}: n-well {well.bbox().to_dtype(layout.dbu)}, expected {expected.to_dtype(layout.dbu)}")
    assert well.bbox() == expected
    assert (kdb.Region(expected) - well).is_empty()

    # check every P+ diffusion lies inside the ring's hole, well within the n-well
    hole = hole_box(ring)
    p_diffusion = region(layout, ACTIV) & region(layout, PSD)
    assert (p_diffusion - kdb.Region(hole)).is_empty()
    assert (p_diffusion.sized(margin) - well).is_empty()


@pytest.mark.parametrize("name", CASES)
def test_ports_on_metal1(layouts, name):
    parameters = CASES[name]
    check_ports_on_metal1(name, layouts[name], parameters, parameters.get("net", "vdd"))


@pytest.mark.parametrize("name", CASES)
def test_netlist(tmp_path, name):
    parameters = CASES[name]
    net = parameters.get("net", "vdd")
    result = run_netlist(tmp_path, "ring_cell", parameters)
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    lines = result.stdout.splitlines()

    # check the ports and the device
    if "device" in parameters:
        assert lines == [f".subckt ring_cell d g s {net}",
                         f"XM1 d g s {net} sg13_hv_pmos w=1u l=0.5u ng=1 m=1",
                         ".ends ring_cell"]
    else:
        assert lines == [f".subckt ring_cell {net}", ".ends ring_cell"]


def test_sweep_lists_instances():
    cells = sweep_cells("nwell_ring")
    print(f"sweep: {cells}")
    assert sorted(cells) == sorted(SWEEP)


@pytest.mark.parametrize("cell", sorted(SWEEP))
def test_sweep_instance(tmp_path, cell):
    parameters = SWEEP[cell]
    net = parameters.get("net", "vdd")

    # check the sweep line draws the expected ring
    result = run_build(tmp_path, cell)
    assert result.returncode == 0, result.stdout + result.stderr
    layout = read(tmp_path / f"{cell}.gds")
    check_sweep_ring(cell, layout, parameters)
    assert set(labels(layout, METAL1_TEXT)) == {net, "d", "g", "s"}

    # check the sweep line writes the device
    result = run_netlist(tmp_path, cell)
    assert result.returncode == 0, result.stderr
    assert f"XM1 d g s {net} sg13_hv_pmos w=1u l=0.5u ng=1 m=1" in result.stdout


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


# Parameter files in tests/cases, against LU.a and garbled
FILE_REFUSED = {
    "nwell_ring_lu_far": "nwell_ring: inner box 50.0 x 50.0 leaves sg13_hv_pmos 25 um from the ring, "
                         "above the 20.0 um of LU.a",
    "nwell_ring_lu_past": "nwell_ring: inner box 40.01 x 60.0 leaves sg13_hv_pmos 20.005 um from the ring, "
                          "above the 20.0 um of LU.a",
    "nwell_ring_lu_past_turned": "nwell_ring: inner box 60.0 x 40.01 leaves sg13_hv_pmos 20.005 um from the "
                                 "ring, above the 20.0 um of LU.a",
    "nwell_ring_garbled": "nwell_ring: parameters must be a dict of key and value",
}


@pytest.mark.parametrize("case", sorted(FILE_REFUSED))
def test_file_refused(tmp_path, case):
    path = CASES_FOLDER / f"{case}.params"

    # check both the drawing and the netlist refuse the file
    for run in (run_build, run_netlist):
        check_refused(f"{case}: {run.__name__}", run(tmp_path, case, path), FILE_REFUSED[case])
    assert not (tmp_path / f"{case}.gds").exists()


@pytest.mark.parametrize("case", ["nwell_ring_lu_edge", "nwell_ring_lu_edge_turned"])
def test_latchup_reach_at_limit(tmp_path, case):
    path = CASES_FOLDER / f"{case}.params"

    # check a box whose centre lies exactly 20 um from the ring is drawn
    result = run_build(tmp_path, case, path)
    assert result.returncode == 0, result.stdout + result.stderr
    layout = read(tmp_path / f"{case}.gds")
    ring = ring_polygon(layout, ACTIV)
    hole = hole_box(ring).to_dtype(layout.dbu)

    # measure the farthest P+ diffusion from the ring by hand
    p_diffusion = region(layout, ACTIV) & region(layout, PSD)
    distance = reach(hole)
    print(f"{case}: hole {hole.width():.3f} x {hole.height():.3f} um, "
          f"P+ {p_diffusion.bbox().to_dtype(layout.dbu)}, reach {distance:.3f} um", flush=True)
    assert not (p_diffusion & spot(layout, hole.center())).is_empty()
    assert distance == pytest.approx(REACH, abs=1e-6)
    result = run_netlist(tmp_path, case, path)
    assert result.returncode == 0, result.stderr
