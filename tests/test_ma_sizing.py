# Charge time through Ma and Mblk

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))

import devices  # noqa: E402
import ma_sizing as ma  # noqa: E402
import primitive_hand as hand  # noqa: E402
from primitive_hand import HandError  # noqa: E402
from ratio import check_range  # noqa: E402

CASES = ROOT / "tests" / "cases"

# The RC estimate takes both devices at their triode resistance for the whole charge, while
# both start in saturation and Mblk's source p starts low against its well at VDD. So the
# simulation is slower than the estimate, by 1.26 to 1.41 over the widths and corners; the
# allowed range keeps a factor of 2 in either direction outside.
HAND_RANGE = (1.0, 1.6)


# Runs at ss_cold

@pytest.fixture(scope="module")
def ss_cold():
    corner = hand.corner_named("ss_cold", ma.LIMITS)
    load = ma.gate_load(corner)
    print(f"ss_cold: Cg {load * 1e15:.2f} fF from the budget of g")
    return corner, load, ma.charge_times(corner, load)


# Simulation against the hand estimate

def test_gate_load_is_the_budget_of_g(ss_cold):
    _, load, _ = ss_cold
    assert 20e-15 < load < 40e-15, f"Cg {load * 1e15:.2f} fF is far from the 28 fF of the hand analysis"


@pytest.mark.parametrize("width", ma.MA_WIDTHS_UM)
def test_time_against_rc_estimate(ss_cold, width):
    corner, load, times = ss_cold
    estimate = ma.hand_time(corner, width, load)
    print(f"Ma {width:g} um: simulated {times[width] * 1e9:.3f} ns, RC estimate {estimate * 1e9:.3f} ns")
    check_range(f"Ma {width:g} um simulated over estimate", times[width] / estimate, *HAND_RANGE)


def test_range_at_its_edges():
    low, high = HAND_RANGE
    check_range("at the low edge", low, low, high)
    check_range("at the high edge", high, low, high)
    for value in (low * 0.999, high * 1.001):
        with pytest.raises(AssertionError, match="outside"):
            check_range("just past", value, low, high)


def test_range_catches_a_factor_of_two():
    for factor in (2.0, 0.5):
        for nominal in (1.26, 1.41):
            with pytest.raises(AssertionError, match="outside"):
                check_range("doubled", nominal * factor, *HAND_RANGE)


def test_wider_ma_charges_faster(ss_cold):
    _, _, times = ss_cold
    ordered = [times[width] for width in sorted(times)]
    print("times by width: " + ", ".join(f"{width:g} um {times[width] * 1e9:.3f} ns" for width in sorted(times)))
    assert all(wider < narrower for narrower, wider in zip(ordered, ordered[1:]))


def test_larger_load_charges_slower(ss_cold):
    corner, load, times = ss_cold
    slower = ma.charge_times(corner, 2 * load, widths=(2.0,))
    print(f"Ma 2 um: {times[2.0] * 1e9:.3f} ns at Cg, {slower[2.0] * 1e9:.3f} ns at 2 Cg")
    assert 1.5 < slower[2.0] / times[2.0] < 2.2


# Choice of width

def test_picker_takes_the_narrowest_meeting_width():
    assert ma.pick_width({1.0: 2.5e-9, 2.0: 1.5e-9, 4.0: 1.1e-9}, 2e-9) == 2.0
    assert ma.pick_width({4.0: 1.1e-9, 2.0: 1.5e-9, 1.0: 2.5e-9}, 2e-9) == 2.0


def test_picker_with_unequal_times_in_both_orders():
    # a narrower width that happens to be faster still wins
    assert ma.pick_width({1.0: 1.2e-9, 2.0: 1.9e-9}, 2e-9) == 1.0
    assert ma.pick_width({1.0: 1.9e-9, 2.0: 1.2e-9}, 2e-9) == 1.0
    assert ma.pick_width({1.0: 2.1e-9, 2.0: 1.2e-9}, 2e-9) == 2.0
    assert ma.pick_width({2.0: 1.2e-9, 1.0: 2.1e-9}, 2e-9) == 2.0


def test_picker_at_the_target():
    assert ma.pick_width({1.0: 2e-9, 2.0: 1e-9}, 2e-9) == 1.0
    assert ma.pick_width({1.0: 2e-9 * (1 + 1e-6), 2.0: 1e-9}, 2e-9) == 2.0


def test_picker_refuses_when_nothing_meets():
    with pytest.raises(HandError, match="no Ma width charges g within 2 ns; the fastest, 4 um"):
        ma.pick_width({1.0: 3e-9, 4.0: 2.2e-9, 2.0: 2.5e-9}, 2e-9)
    with pytest.raises(HandError, match="no Ma widths"):
        ma.pick_width({}, 2e-9)


def test_worst_corner_in_both_orders():
    first = {"tt": {1.0: 2.0e-9, 2.0: 1.5e-9}, "ss_cold": {1.0: 2.2e-9, 2.0: 1.4e-9}}
    second = dict(reversed(first.items()))
    for by_corner in (first, second):
        worst = ma.worst_over_corners(by_corner)
        assert worst[1.0] == (2.2e-9, "ss_cold")
        assert worst[2.0] == (1.5e-9, "tt")
    with pytest.raises(HandError, match="no corners"):
        ma.worst_over_corners({})


# Waveform reading

def test_settle_times_from_a_written_table():
    time, waves = ma.read_waves(CASES / "ma_waves_good.txt", 4)
    times = ma.settle_times(time, waves[0], waves[1:], 3.3)
    print("settle times: " + ", ".join(f"{value * 1e9:.4f} ns" for value in times))
    expected = (0.6 + 0.2 * 0.1 / 0.14 - 0.2, 0.6 + 0.2 * 0.01 / 0.06 - 0.2, 0.4 + 0.2 * 0.8 / 0.85 - 0.2)
    assert times == pytest.approx([value * 1e-9 for value in expected], rel=1e-9)


def test_crossing_in_each_direction():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 2.0, 0.0]
    assert ma.crossing(time, values, 1.0, rising=True) == pytest.approx(0.5)
    assert ma.crossing(time, values, 1.0, rising=False) == pytest.approx(2.5)
    assert ma.crossing(time, values, 1.0, rising=False, after=0.1) == pytest.approx(2.5)


def test_crossing_that_never_comes():
    with pytest.raises(HandError, match="never rises through 3.2 V after 0 ns .*ends at 3.15 V"):
        ma.crossing([0.0, 1e-9, 2e-9], [0.0, 3.0, 3.15], 3.2, rising=True)


def test_missing_output(tmp_path):
    with pytest.raises(HandError, match="ngspice wrote no output"):
        ma.read_waves(tmp_path / "out.txt", 4)


@pytest.mark.parametrize("case, message", [
    ("ma_waves_garbled.txt", "line 3 is not all numbers"),
    ("ma_waves_short_row.txt", "line 3 has 4 columns, expected 5"),
    ("ma_waves_backwards.txt", "time does not rise"),
    ("ma_waves_no_header.txt", "expected a header"),
    ("ma_waves_header_only.txt", "0 data lines"),
])
def test_garbled_output(case, message):
    with pytest.raises(HandError, match=message):
        ma.read_waves(CASES / case, 4)


def test_ngspice_error_fails_the_run(monkeypatch):
    corner = hand.corner_named("tt", ma.LIMITS)
    good = ma.precharge_deck

    def broken(*arguments):
        return good(*arguments).replace("sg13_hv_pmos", "no_such_pmos", 1)

    monkeypatch.setattr(ma, "precharge_deck", broken)
    with pytest.raises(HandError, match="ngspice failed"):
        ma.charge_times(corner, 28e-15)


def test_unknown_delay_cell_is_refused():
    with pytest.raises(HandError, match="no netlist for nocell: .*no instance named 'nocell'"):
        ma.cell_netlist("nocell")


def test_corner_without_temperature_is_refused():
    with pytest.raises(HandError, match="corner broken has no 'temp'"):
        ma.precharge_deck({"name": "broken", "process": "ss", "vdd": 3.3}, (2.0,), 28e-15)


def test_hand_time_of_a_plain_rc(monkeypatch):
    # with both on-resistances equal and no capacitor on p, the estimate is 2 R C ln(33)
    corner = hand.corner_named("tt", ma.LIMITS)
    resistance = devices.on_resistance("pmos", 1.0, 0.5, 3.3, 3.3, corner)
    monkeypatch.setattr(ma, "P_TO_VDD_F", 0.0)
    estimate = ma.hand_time(corner, 1.0, 10e-15)
    print(f"R {resistance:.1f} ohm, estimate {estimate * 1e9:.4f} ns")
    assert estimate == pytest.approx(2 * resistance * 10e-15 * math.log(33), rel=1e-9)
