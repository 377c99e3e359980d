# Ring and dummy check tests

import shutil
import sys
from pathlib import Path

import pytest

from layout_probe import GRID, UNREADABLE_GDS, check_exit, run_check, write_cases
from primitive_runs import sweep_cells, sweep_layouts

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rings  # noqa: E402
import rings_layouts  # noqa: E402
from layout import CheckError, kit_layers  # noqa: E402

LAYERS = kit_layers(rings.LAYERS)

CLOSED = ["rings_closed", "rings_pmos_closed", "rings_bare_closed"]
MISSING_RING = ["rings_no_ring", "rings_wrong_tie"]

# Side and place in um of each missing dummy slot
MISSING_DUMMIES = {
    "rings_dummy_left": [("left", -2.5, 0.0)],
    "rings_dummy_right": [("right", 2.5, 0.0)],
    "rings_dummy_one_fewer": [("left", -3.5, 0.0), ("right", 3.5, 0.0)],
    "rings_rows_top_short": [("left", -2.5, 1.5)],
    "rings_rows_bottom_short": [("left", -2.5, -1.5)],
    "rings_dummy_on_gate": [("left", -3.5, 0.0), ("left", -4.5, 0.0)],
}

BAD_PARAMETERS = {
    "garbled": ("hv_switch {type nmos w 1.0", "does not hold a generator and one parameter dict"),
    "unknown_generator": ("nokit_generator {type nmos}", "generator 'nokit_generator' is unknown to the ring check"),
    "refused": ("hv_switch {type nmos w 1.0 l 0.45 fingers 2 dummies -1 ring 1}",
                "hv_switch: dummies -1 is below the minimum 0"),
    "no_ring_key": ("ptap_ring {width 4.0 height 4.0 rings 1}", "ptap_ring: unknown parameter 'rings'"),
}



def findings_of(folder, name, sweep=False):
    generator, parameters = rings.instance(name, None if sweep else Path(folder) / f"{name}.params")
    findings, summary = rings.check_cell(Path(folder) / f"{name}.gds", name, generator, parameters, LAYERS)
    print(f"{name}: {summary}", flush=True)
    for finding in findings:
        print(f"{name}: {finding}", flush=True)
    return findings


def run_rings(folder, cell, params=None):
    """Run the check on one cell of folder with its parameter file there, or with params."""
    params = params or Path(folder) / f"{cell}.params"
    return run_check("rings", "--gds-dir", folder, "--params", params, cell)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return write_cases(tmp_path_factory.mktemp("rings_cases"), rings_layouts, "ring")


@pytest.fixture(scope="module")
def sweep_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings_sweep")
    sweep_layouts(folder)
    return folder


# Rings

@pytest.mark.parametrize("name", CLOSED)
def test_closed_ring_passes(cases, name):
    assert findings_of(cases, name) == []


@pytest.mark.parametrize("name", sorted(rings_layouts.EXPECTED_GAPS))
def test_gap_found_and_placed(cases, name):
    side, (x, y) = rings_layouts.EXPECTED_GAPS[name]
    findings = findings_of(cases, name)
    assert [finding.kind for finding in findings] == ["ring open"]
    finding = findings[0]
    assert finding.side == side
    assert finding.x == pytest.approx(x, abs=GRID)
    assert finding.y == pytest.approx(y, abs=GRID)


@pytest.mark.parametrize("name", MISSING_RING)
def test_ring_missing(cases, name):
    findings = findings_of(cases, name)
    assert [finding.kind for finding in findings] == ["ring missing"]
    assert "no ptap diffusion" in findings[0].detail


def test_gate_outside_ring(cases):
    findings = findings_of(cases, "rings_gate_outside")
    assert {finding.kind for finding in findings} == {"gate outside ring"}
    places = sorted((round(finding.x, 3), round(finding.y, 3)) for finding in findings)
    assert places == [(x, 4.0) for x in (-2.5, -1.5, -0.5, 0.5, 1.5, 2.5)]


# Dummies

@pytest.mark.parametrize("name", sorted(MISSING_DUMMIES))
def test_dummy_missing(cases, name):
    findings = findings_of(cases, name)
    assert {finding.kind for finding in findings} == {"dummy missing"}
    found = sorted((finding.side, finding.x, finding.y) for finding in findings)
    expected = sorted(MISSING_DUMMIES[name])
    assert len(found) == len(expected)
    for (side, x, y), (expected_side, expected_x, expected_y) in zip(found, expected):
        assert side == expected_side
        assert x == pytest.approx(expected_x, abs=GRID)
        assert y == pytest.approx(expected_y, abs=GRID)


def test_dummy_on_gate_named(cases):
    findings = findings_of(cases, "rings_dummy_on_gate")
    assert all("0 of 2 dummies" in finding.detail for finding in findings)
    assert all("first gate on a g port at (-2.500, 0.000) um" in finding.detail for finding in findings)


def test_dummy_extra(cases):
    findings = findings_of(cases, "rings_dummy_extra")
    assert {finding.kind for finding in findings} == {"dummy extra"}
    found = sorted((finding.side, finding.x, finding.y) for finding in findings)
    assert found == [("left", -1.5, 0.0), ("right", 1.5, 0.0)]


# Command line

def test_command_line_passes(cases):
    check_exit(run_rings(cases, "rings_closed"), 0,
               "rings: rings_closed (hv_switch): expects ptap ring around 6 gates", "1 of 1 cells pass")


def test_command_line_fails_open_ring(cases):
    check_exit(run_rings(cases, "rings_gap_right"), 1,
               "ring open: ptap diffusion missing on the right side, 0.500 x 0.200 um at (4.750, -1.100) um")


def test_command_line_fails_missing_dummy(cases):
    check_exit(run_rings(cases, "rings_dummy_right"), 1,
               "dummy missing: right end of the row at y 0.000 um has 1 of 2 dummies")


# Inputs

def test_missing_gds(cases, tmp_path):
    shutil.copy(cases / "rings_closed.params", tmp_path)
    check_exit(run_rings(tmp_path, "rings_closed"), 2, f"{tmp_path / 'rings_closed.gds'} is missing")


@pytest.mark.parametrize("content", UNREADABLE_GDS.values(), ids=list(UNREADABLE_GDS))
def test_unreadable_gds(cases, tmp_path, content):
    shutil.copy(cases / "rings_closed.params", tmp_path)
    (tmp_path / "rings_closed.gds").write_bytes(content)
    check_exit(run_rings(tmp_path, "rings_closed"), 2, "rings_closed.gds is not a readable GDS")


def test_gds_without_cells(cases, tmp_path):
    shutil.copy(cases / "rings_closed.params", tmp_path)
    layout = rings.kdb.Layout()
    layout.write(str(tmp_path / "rings_closed.gds"))
    check_exit(run_rings(tmp_path, "rings_closed"), 2, "holds top cells [], not the one cell 'rings_closed'")


def test_wrong_top_cell(cases, tmp_path):
    shutil.copy(cases / "rings_closed.gds", tmp_path / "other.gds")
    shutil.copy(cases / "rings_closed.params", tmp_path / "other.params")
    check_exit(run_rings(tmp_path, "other"), 2, "holds top cells ['rings_closed'], not the one cell 'other'")


def test_no_gates_for_a_device_generator(cases, tmp_path):
    shutil.copy(cases / "rings_bare_closed.gds", tmp_path)
    (tmp_path / "rings_bare_closed.params").write_text(rings_layouts.NMOS_PARAMETERS + "\n")
    check_exit(run_rings(tmp_path, "rings_bare_closed"), 2, "has no gate (GatPoly over Activ) for hv_switch")


def test_missing_parameter_file(cases, tmp_path):
    check_exit(run_rings(cases, "rings_closed", tmp_path / "absent.params"), 2,
               f"parameter file {tmp_path / 'absent.params'} is missing")


@pytest.mark.parametrize("case", sorted(BAD_PARAMETERS))
def test_bad_parameters(cases, tmp_path, case):
    text, message = BAD_PARAMETERS[case]
    shutil.copy(cases / "rings_closed.gds", tmp_path)
    (tmp_path / "rings_closed.params").write_text(text + "\n")
    check_exit(run_rings(tmp_path, "rings_closed"), 2, message)


def test_unknown_cell():
    check_exit(run_check("rings", "nokit_cell"), 2, "sweep: no instance named 'nokit_cell'")


def test_params_with_two_cells(cases):
    result = run_check("rings", "--gds-dir", cases, "--params", cases / "rings_closed.params", "rings_closed",
                       "rings_gap_top")
    check_exit(result, 2, "--params needs exactly one CELL")


def test_sweep_without_layouts(tmp_path):
    result = run_check("rings", "--gds-dir", tmp_path)
    cells = sweep_cells()
    check_exit(result, 2, f"0 of {len(cells)} cells pass, 0 fail, {len(cells)} not checked")
    assert result.stdout.count(" is missing") == len(cells)


@pytest.mark.parametrize("parameters, message", [
    ({"type": "nokit", "ring": "1", "dummies": "1"}, "type 'nokit' is not nmos or pmos"),
    ({"type": "nmos", "ring": "2", "dummies": "1"}, "ring '2' is not 0 or 1"),
    ({"type": "nmos", "ring": "1", "dummies": "-1"}, "dummies '-1' is not a count"),
    ({"type": "nmos", "ring": "1"}, "parameters have no 'dummies'"),
], ids=["type", "ring", "dummies", "no_dummies"])
def test_expectation_refuses(parameters, message):
    with pytest.raises(CheckError, match=message):
        rings.expectation("mirror", parameters)


def test_expectation_unknown_generator():
    with pytest.raises(CheckError, match="generator 'nokit_switch' is unknown to the ring check"):
        rings.expectation("nokit_switch", {})


# Sweep

@pytest.mark.parametrize("cell", sweep_cells())
def test_sweep_cell_passes(sweep_gds, cell):
    assert [str(finding) for finding in findings_of(sweep_gds, cell, sweep=True)] == []


def test_sweep_command_line(sweep_gds):
    cells = sweep_cells()
    check_exit(run_check("rings", "--gds-dir", sweep_gds), 0, f"{len(cells)} of {len(cells)} cells pass")
