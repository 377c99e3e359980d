# Tests of the capacitance budget, the sizing and the hand report

import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))

import bootstrap as boot  # noqa: E402
import devices  # noqa: E402
import hand_report  # noqa: E402
import primitive_hand as hand  # noqa: E402
import sizing  # noqa: E402
from primitive_hand import HandError  # noqa: E402

REPORT = ROOT / "doc" / "hand_analysis.md"


@pytest.fixture(scope="module")
def tt():
    corner = hand.corner_named("tt", devices.TRACK_HOLD_LIMITS)
    return sizing.Devices(corner, sizing.Sizes())


# Small parts

def test_diffusion_of_one_finger():
    area, perimeter = sizing.diffusion(4.0)
    print(f"4 um drain: {area * 1e12:.3f} um2, {perimeter * 1e6:.3f} um")
    assert area == pytest.approx(1.36e-12)
    assert perimeter == pytest.approx(8.68e-6)


def test_mean_over_a_straight_line_is_its_middle():
    assert sizing.mean_over(lambda v: 2.0 + v, 1.0, 5.0) == pytest.approx(5.0)
    assert sizing.mean_over(lambda v: 2.0 + v, 5.0, 1.0) == pytest.approx(5.0)


def test_interpolate_outside_the_table_fails():
    grid = np.array([0.0, 1.0])
    tables = [{"area_f_per_m2": 1.0, "source": "x"}, {"area_f_per_m2": 3.0, "source": "x"}]
    assert sizing.interpolate(grid, tables, 0.5) == {"area_f_per_m2": 2.0}
    with pytest.raises(HandError, match="outside the junction table"):
        sizing.interpolate(grid, tables, 1.01)


def test_corner_cases_cover_both_ends():
    corners = hand.read_corners(devices.TRACK_HOLD_LIMITS)
    names = [case["name"] for case in sizing.corner_cases(corners)]
    print(names)
    assert "tt@27C" in names and "tt@-40C" in names and "tt@85C" in names
    assert "ss_cold@85C" in names and "ff_hot@-40C" in names
    assert len(names) == 2 * len(corners) + 1


def test_cmim_factor_follows_the_cap_corner():
    factors = {cap: sizing.cmim_factor({"cap": cap, "temp": 27}) for cap in ("bcs", "typ", "wcs")}
    print(factors)
    assert factors["typ"] == pytest.approx(1.0)
    assert factors["bcs"] == pytest.approx(0.9, abs=0.01)
    assert factors["wcs"] == pytest.approx(1.1, abs=0.01)


# Budget at tt

def test_gate_load_matches_the_device_at_one_bias(tt):
    # a one-point integral window gives the small-signal cgg of the same device
    direct = devices.gate_cgg("nmos", 8.0, 0.6, 3.05 + 2.8, 3.05, 3.05, 0.0, tt.corner)
    window = sizing.gate_charge_capacitance(tt, 3.05, 5.80, 5.90)
    print(f"cgg at 5.85 V: direct {direct * 1e15:.3f} fF, from the curve {window * 1e15:.3f} fF")
    assert window == pytest.approx(direct, rel=0.01)


def test_well_load_by_hand(tt):
    # area, perimeter and corner terms of the 12 um by 10 um well at one bias
    parts = devices.nwell_substrate(tt.corner, 4.5)
    hand_value = parts["area_f_per_m2"] * 120e-12 + parts["perimeter_f_per_m"] * 44e-6 + parts["corner_f"]
    table_value = sizing.well_capacitance(tt, 4.5, 4.5)
    print(f"well at 4.5 V: hand {hand_value * 1e15:.3f} fF, table {table_value * 1e15:.3f} fF")
    assert table_value == pytest.approx(hand_value, rel=0.02)


def test_sizing_meets_its_own_target(tt):
    needed, typical, loads = sizing.size_cboot(tt)
    drive = boot.boosted_gate(needed, loads, 3.05, 3.3) - 3.05
    effective = sizing.effective_gate(loads, 3.05, 5.85, 3.3)
    closed = boot.cboot_for_drive(2.8, effective, 3.05, 3.3)
    print(f"Cboot {needed * 1e15:.2f} fF, drive {drive:.4f} V, Eq. 13 gate {effective * 1e15:.2f} fF, "
          f"closed form {closed * 1e15:.2f} fF")
    assert drive == pytest.approx(2.8, abs=1e-6)
    assert typical == pytest.approx(needed)

    # check Eq. 13 with the single equivalent capacitance gives the same Cboot
    assert closed == pytest.approx(needed, rel=1e-6)
    assert 300e-15 < needed < 2e-12


def test_precharge_saves_against_conventional(tt):
    proposed, _, _ = sizing.size_cboot(tt)
    conventional, _, _ = sizing.size_cboot(tt, gate_precharged=False)
    print(f"proposed {proposed * 1e15:.1f} fF, conventional {conventional * 1e15:.1f} fF")
    assert proposed < conventional


def test_gate_voltage_converges(tt):
    c_boot, _, _ = sizing.size_cboot(tt)
    v_gate, _ = sizing.gate_voltage(tt, c_boot, 3.05, rounds=6)
    print(f"V(g) {v_gate:.5f} V at vin 3.05 V")
    assert v_gate == pytest.approx(5.85, abs=2e-3)


# Report inputs

def test_thd_sweep_missing(tmp_path):
    with pytest.raises(HandError, match="no THD sweep"):
        hand_report.read_thd(tmp_path / "none.json")


def test_thd_sweep_garbled(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text("{ points: ")
    with pytest.raises(HandError, match="not JSON"):
        hand_report.read_thd(path)


def test_thd_sweep_without_points(tmp_path):
    path = tmp_path / "short.json"
    path.write_text(json.dumps({"settling": [], "suggestion": {}, "bench": {}}))
    with pytest.raises(HandError, match="no 'points'"):
        hand_report.read_thd(path)


def test_thd_sweep_with_a_failed_run(tmp_path):
    path = tmp_path / "failed.json"
    path.write_text(json.dumps({"points": [{"error": "ngspice failed"}], "settling": [], "suggestion": {},
                                "bench": {}}))
    with pytest.raises(HandError, match="1 runs of the THD sweep failed"):
        hand_report.read_thd(path)


# Committed report

def report_figures():
    """The device table of the committed report, as {key: tt value}."""
    if not REPORT.is_file():
        pytest.fail(f"{REPORT} is missing; run make hand")
    text = REPORT.read_text()
    header = re.search(r"^\| figure \| unit \| (.*) \|$", text, re.M)
    if not header:
        pytest.fail(f"{REPORT}: no device table")
    names = [name.strip() for name in header.group(1).split("|")]
    column = names.index("tt")
    found = {}
    for key, label, unit in hand_report.DEVICE_ROWS:
        row = re.search(rf"^\| {re.escape(label)} \| {re.escape(unit)} \| (.*) \|$", text, re.M)
        if not row:
            pytest.fail(f"{REPORT}: no row '{label}'")
        found[key] = float(row.group(1).split("|")[column])
    return found


def test_committed_report_matches_tt(tt):
    committed = report_figures()
    fresh = devices.figures(tt.corner)
    for key, value in committed.items():
        print(f"{key}: report {value:g}, now {fresh[key]:.4g}")
        assert fresh[key] == pytest.approx(value, rel=0.01, abs=1e-3), key
