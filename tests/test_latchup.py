# Substrate tie distance check tests

import math
import shutil
import sys
import time
from pathlib import Path

import pytest

from layout_probe import BAD_LAYER_FILES, UNREADABLE_GDS, check_exit, layer_file, run_check, write_cases
from primitive_runs import draw, require, sweep_layouts

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import latchup  # noqa: E402
import latchup_layouts  # noqa: E402
import latchup_ptap_ring  # noqa: E402
from layout import CheckError, kit_layers, read_cell  # noqa: E402

CASES_FOLDER = ROOT / "tests" / "cases"
LAYERS = kit_layers(latchup.LAYERS)

# Distances may come out this much below the true largest one, in um
BOUND = latchup.TOLERANCE + 1e-9

# Largest distance and whether LU.b passes: far edge of a strip from a tie bar
# ending at x = 0, and a rectangle's corner from a tie corner at the origin
LIMITS = {
    "latchup_strip_inside": (19.995, True),
    "latchup_strip_limit": (20.0, True),
    "latchup_strip_outside": (20.005, False),
    "latchup_diagonal_inside": (math.hypot(12.0, 15.995), True),
    "latchup_diagonal_outside": (math.hypot(12.0, 16.005), False),
}


def reach_of(folder, name):
    layout = read_cell(Path(folder) / f"{name}.gds", name, LAYERS)
    found = latchup.reach(layout, LAYERS)
    if found is not None:
        print(f"{name}: {found.distance:.4f} um at ({found.point[0]:.4f}, {found.point[1]:.4f}), "
              f"tie at ({found.tie[0]:.4f}, {found.tie[1]:.4f})", flush=True)
    return found


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return write_cases(tmp_path_factory.mktemp("latchup_cases"), latchup_layouts, "latch-up")


# Limits

@pytest.mark.parametrize("name", LIMITS)
def test_one_grid_step_around_limit(cases, name):
    expected, passes = LIMITS[name]
    found = reach_of(cases, name)
    assert expected - BOUND <= found.distance <= expected + 1e-9
    line, passed = latchup.check_cell(cases / f"{name}.gds", name, LAYERS)
    print(line, flush=True)
    assert passed == passes
    assert ("LU.b pass" in line) == passes


def test_strip_far_edge_placed(cases):
    found = reach_of(cases, "latchup_strip_outside")

    # check the far edge and its foot on the tie bar
    assert found.point[0] == pytest.approx(20.005, abs=BOUND)
    assert -1.0 <= found.point[1] <= 1.0
    assert found.tie == pytest.approx((0.0, found.point[1]), abs=BOUND)


def test_diagonal_corner_placed(cases):
    found = reach_of(cases, "latchup_diagonal_outside")
    assert found.point == pytest.approx((12.0, 16.005), abs=BOUND)
    assert found.tie == pytest.approx((0.0, 0.0), abs=BOUND)


def test_l_shaped_tie(cases):
    # The square's far corner (20, 20) lies nearest the end (8, 1) of the
    # bottom bar, 12 um across and 19 um up: sqrt(505) um. The left bar's end
    # (1, 6) is sqrt(19^2 + 14^2) = sqrt(557) um away.
    expected = math.sqrt(12.0 ** 2 + 19.0 ** 2)
    found = reach_of(cases, "latchup_l_tie")
    assert expected - BOUND <= found.distance <= expected + 1e-9
    assert found.point == pytest.approx((20.0, 20.0), abs=1e-3)
    assert found.tie == pytest.approx((8.0, 1.0), abs=1e-3)
    line, passed = latchup.check_cell(cases / "latchup_l_tie.gds", "latchup_l_tie", LAYERS)
    print(line, flush=True)
    assert not passed
    assert f"LU.b over by {expected - 20.0:.4f} um" in line


@pytest.mark.parametrize("name, side", [("latchup_two_right_worse", 1), ("latchup_two_left_worse", -1)])
def test_worse_of_two_strips(cases, name, side):
    found = reach_of(cases, name)

    # check the 22 um strip is named, not the 21 um one
    assert 22.0 - BOUND <= found.distance <= 22.0 + 1e-9
    assert found.point[0] == pytest.approx(side * 22.5, abs=BOUND)
    assert -1.0 <= found.point[1] <= 1.0


def test_midline_plateau(cases):
    start = time.monotonic()
    found = reach_of(cases, "latchup_midline")
    elapsed = time.monotonic() - start
    print(f"latchup_midline: {elapsed:.1f} s", flush=True)
    assert 19.0 - BOUND <= found.distance <= 19.0 + 1e-9
    assert found.point[1] == pytest.approx(0.0, abs=BOUND)
    assert 0.0 <= found.point[0] <= 100.0


@pytest.mark.parametrize("bound, value, message", [("MAX_PIECES", 64, "within 64 pieces"),
                                                    ("MAX_SPLITS", 3, "within 3 splits")])
def test_search_bound_refuses(cases, monkeypatch, bound, value, message):
    monkeypatch.setattr(latchup, bound, value)
    with pytest.raises(CheckError, match=message) as error:
        reach_of(cases, "latchup_midline")
    print(error.value, flush=True)


def test_long_strip_measured_everywhere(cases):
    # The deck's LU.b passes this strip, whose near end touches the grown tie.
    found = reach_of(cases, "latchup_long_strip")
    assert 40.5 - BOUND <= found.distance <= 40.5 + 1e-9
    assert found.point[0] == pytest.approx(40.5, abs=BOUND)


# Wells and ties

def test_no_tie_fails(cases):
    line, passed = latchup.check_cell(cases / "latchup_no_tie.gds", "latchup_no_tie", LAYERS)
    print(line, flush=True)
    assert not passed
    assert "no substrate tie" in line


def test_no_nplus_passes(cases):
    assert reach_of(cases, "latchup_well_only") is None
    line, passed = latchup.check_cell(cases / "latchup_well_only.gds", "latchup_well_only", LAYERS)
    print(line, flush=True)
    assert passed
    assert line == "no N+ Activ in PWell: LU.b pass"


def test_nwell_tap_left_out(cases):
    found = reach_of(cases, "latchup_well_excluded")
    assert 3.0 - BOUND <= found.distance <= 3.0 + 1e-9
    assert found.point[0] == pytest.approx(3.0, abs=BOUND)


def test_psd_in_nwell_is_no_tie(cases):
    found = reach_of(cases, "latchup_well_psd")
    assert 25.0 - BOUND <= found.distance <= 25.0 + 1e-9
    assert found.tie[0] == pytest.approx(0.0, abs=BOUND)


# Generator layouts

@pytest.mark.parametrize("case, expected", [("ptap_ring_lu_far", 25.0), ("ptap_ring_lu_past", 20.005)])
def test_ptap_ring_beyond_reach(tmp_path, case, expected):
    require("magic")
    latchup_ptap_ring.draw(tmp_path, CASES_FOLDER / f"{case}.params")

    # The device covers the centre of the inner box, which lies half the
    # smaller side from the ring: 50 / 2 = 25 um, and 40.01 / 2 = 20.005 um.
    found = reach_of(tmp_path, case)
    assert expected - BOUND <= found.distance <= expected + 1e-9
    check_exit(run_check("latchup", "--gds-dir", tmp_path, case), 1, f"LU.b over by {expected - 20.0:.4f} um")


def test_ptap_ring_at_reach(tmp_path):
    case = "ptap_ring_lu_edge"
    result = draw(tmp_path, case, "ptap_ring", CASES_FOLDER / f"{case}.params")
    assert result.returncode == 0, result.stdout + result.stderr

    # the centre of the 40 um wide box lies 20 um from the ring
    found = reach_of(tmp_path, case)
    assert 20.0 - BOUND <= found.distance <= 20.0 + 1e-9
    check_exit(run_check("latchup", "--gds-dir", tmp_path, case), 0)


def test_sweep_passes(tmp_path):
    cells = sweep_layouts(tmp_path)
    check_exit(run_check("latchup", "--gds-dir", tmp_path), 0, f"{len(cells)} of {len(cells)} cells pass")


# Command line

def test_command_line_pass_and_fail(cases):
    check_exit(run_check("latchup", "--gds-dir", cases, "latchup_strip_limit", "latchup_strip_outside"), 1,
               "latchup: latchup_strip_limit: largest distance from N+ to a substrate tie 20.0000 um",
               "LU.b over by 0.0050 um", "1 of 2 cells pass, 1 fail, 0 not checked")


def test_missing_gds(tmp_path):
    check_exit(run_check("latchup", "--gds-dir", tmp_path, "latchup_strip_limit"), 2,
               f"{tmp_path / 'latchup_strip_limit.gds'} is missing")


@pytest.mark.parametrize("content", UNREADABLE_GDS.values(), ids=list(UNREADABLE_GDS))
def test_unreadable_gds(tmp_path, content):
    (tmp_path / "latchup_strip_limit.gds").write_bytes(content)
    check_exit(run_check("latchup", "--gds-dir", tmp_path, "latchup_strip_limit"), 2,
               "latchup_strip_limit.gds is not a readable GDS")


def test_empty_cell(cases):
    check_exit(run_check("latchup", "--gds-dir", cases, "latchup_empty"), 2, "cell 'latchup_empty' is empty")


def test_unknown_layer(cases):
    check_exit(run_check("latchup", "--gds-dir", cases, "latchup_unknown_layer"), 2,
               "has layers 8/99 that the kit's sg13g2.lyp does not define")


def test_wrong_top_cell(cases, tmp_path):
    shutil.copy(cases / "latchup_strip_limit.gds", tmp_path / "latchup_other.gds")
    check_exit(run_check("latchup", "--gds-dir", tmp_path, "latchup_other"), 2,
               "holds top cells ['latchup_strip_limit'], not the one cell 'latchup_other'")


@pytest.mark.parametrize("text, message", [
    *BAD_LAYER_FILES.values(),
    ("<layer-properties><properties><name>Activ.drawing</name><source>1/0</source></properties>"
     "</layer-properties>", "has no pSD.drawing"),
], ids=[*BAD_LAYER_FILES, "no_psd"])
def test_kit_layer_file_refused(tmp_path, text, message):
    with pytest.raises(CheckError, match=message) as error:
        kit_layers(latchup.LAYERS, layer_file(tmp_path, text))
    print(error.value, flush=True)
