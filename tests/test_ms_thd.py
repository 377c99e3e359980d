# Main-switch THD bench

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))

import ms_thd  # noqa: E402
import primitive_hand as hand  # noqa: E402
from primitive_hand import HandError  # noqa: E402

CORNER = "tt"
WIDTH_UM = 8
FALL_NS = 1.0

AMPLITUDE_TOLERANCE = 0.01
# 1.4 ns of timing, against 0.34 rad between the hold edge and the track edge
PHASE_TOLERANCE_RAD = 0.01
STEP_TOLERANCE_DB = 0.5
RON_TOLERANCE = 0.005


def phase_error(measured, expected):
    return (measured - expected + math.pi) % (2 * math.pi) - math.pi


def hand_phase(time_ns):
    return 2 * math.pi * ms_thd.input_hz() * time_ns * 1e-9 % (2 * math.pi)


@pytest.fixture(scope="module")
def points():
    found = {}
    for bottom_plate in (False, True):
        point = ms_thd.run_point(WIDTH_UM, FALL_NS, bottom_plate, CORNER)
        print(ms_thd.describe(point))
        found[point["variant"]] = point
    return found


@pytest.fixture(scope="module")
def ron_settling():
    entry = ms_thd.settling(WIDTH_UM, CORNER)
    print(ms_thd.describe_settling(entry))
    return entry


# One point at tt

def test_point_gives_finite_thd(points):
    for variant, point in points.items():
        print(f"{variant}: FFT {point['thd_db']:.2f} dB, fit {point['thd_fit_db']:.2f} dB, "
              f"SINAD {point['sinad_db']:.2f} dB, {point['seconds']:.1f} s")
        assert math.isfinite(point["thd_db"]) and math.isfinite(point["thd_fit_db"])
        assert point["methods_agree"], f"{variant}: FFT and sine fit differ by more than 1 dB"
        json.loads(json.dumps(point))


def test_bottom_plate_beats_grounded(points):
    gain = points["grounded"]["thd_db"] - points["bottom_plate"]["thd_db"]
    print(f"bottom-plate sampling at {WIDTH_UM} um, {FALL_NS} ns: {gain:.1f} dB lower THD than grounded")
    assert gain > 0


def test_held_amplitude_matches_input(points, ron_settling):
    # MS, the source and the load form one pole, whose loss at fin is far below the tolerance
    tau = (ms_thd.SOURCE_OHM + ron_settling["ron_ohm"]) * (ms_thd.HOLD_F + ms_thd.PROBE_F)
    expected = ms_thd.AMPLITUDE_V / math.hypot(1, 2 * math.pi * ms_thd.input_hz() * tau)
    for variant, point in points.items():
        error = point["amplitude_v"] / expected - 1
        print(f"{variant}: held amplitude {point['amplitude_v']:.5f} V, hand {expected:.5f} V, {100 * error:+.3f} %")
        assert abs(error) <= AMPLITUDE_TOLERANCE


def test_held_phase_matches_hold_edge(points):
    expected = hand_phase(ms_thd.hold_edge_ns(0))
    track_edge = hand_phase(ms_thd.sample_times_ns()[0])
    print(f"hand phase at the hold edge {expected:.4f} rad, at the read instant in track {track_edge:.4f} rad")
    assert abs(phase_error(track_edge, expected)) > 30 * PHASE_TOLERANCE_RAD
    for variant, point in points.items():
        error = phase_error(point["phase_rad"], expected)
        print(f"{variant}: held phase {point['phase_rad']:.4f} rad, {error:+.4f} rad from the hold edge "
              f"({error / (2 * math.pi * ms_thd.input_hz()) * 1e9:+.2f} ns)")
        assert abs(error) <= PHASE_TOLERANCE_RAD


def test_swapped_clock_fails_the_phase_check():
    # hold in the first half of each period, so every read falls in track
    deck = ms_thd.thd_deck(WIDTH_UM, FALL_NS, False, CORNER)
    swapped = deck.replace(f"PULSE(1 0 {ms_thd.TRACK_NS}n", "PULSE(1 0 0n")
    assert swapped != deck
    point = ms_thd.measure(swapped, "swapped: ")
    error = phase_error(point["phase_rad"], hand_phase(ms_thd.hold_edge_ns(0)))
    print(f"swapped clock: held phase {point['phase_rad']:.4f} rad, {error:+.4f} rad from the hold edge")
    assert abs(error) > PHASE_TOLERANCE_RAD


def test_halved_step_moves_thd_little(points):
    halved = ms_thd.run_point(WIDTH_UM, FALL_NS, True, CORNER, max_step_ps=ms_thd.MAX_STEP_PS / 2)
    change = halved["thd_db"] - points["bottom_plate"]["thd_db"]
    print(f"bottom plate: {points['bottom_plate']['thd_db']:.3f} dB at {ms_thd.MAX_STEP_PS} ps, "
          f"{halved['thd_db']:.3f} dB at {ms_thd.MAX_STEP_PS / 2:g} ps ({change:+.3f} dB, {halved['seconds']:.1f} s)")
    assert abs(change) < STEP_TOLERANCE_DB


# Broken decks and outputs

def test_deck_without_gate_fails():
    deck = ms_thd.thd_deck(WIDTH_UM, FALL_NS, False, CORNER)
    lines = [line for line in deck.splitlines() if not line.startswith("Bgate")]
    assert len(lines) == len(deck.splitlines()) - 1
    with pytest.raises(HandError, match="MS does not track") as caught:
        ms_thd.measure("\n".join(lines) + "\n", "no gate: ")
    print(f"caught: {caught.value}")


def test_garbled_deck_fails():
    deck = ms_thd.thd_deck(WIDTH_UM, FALL_NS, False, CORNER).replace("sg13_hv_nmos", "nokit_nmos")
    with pytest.raises(HandError, match="ngspice failed.*unknown subckt") as caught:
        ms_thd.measure(deck)
    print(f"caught: {caught.value}")


def test_missing_output_fails():
    deck = ms_thd.thd_deck(WIDTH_UM, FALL_NS, False, CORNER).replace("wrdata", "* wrdata")
    with pytest.raises(HandError, match="no sample file") as caught:
        ms_thd.measure(deck)
    print(f"caught: {caught.value}")


def held_file(path, times_ns, values):
    path.write_text(" time v(vout)\n" + "".join(f" {t * 1e-9:.8e} {v:.8e}\n" for t, v in zip(times_ns, values)))
    return path


def test_held_record_read_at_the_wrong_time(tmp_path):
    early = [time - ms_thd.TRACK_NS for time in ms_thd.sample_times_ns()]
    path = held_file(tmp_path / "held.txt", early, np.full(ms_thd.SAMPLES, 1.65))
    with pytest.raises(HandError, match="sample 0 read at 149.0000 ns, expected 199.0 ns"):
        ms_thd.read_held(path)


def test_held_record_too_short(tmp_path):
    path = held_file(tmp_path / "held.txt", ms_thd.sample_times_ns()[:63], np.full(63, 1.65))
    with pytest.raises(HandError, match="63 held samples, expected 64"):
        ms_thd.read_held(path)


@pytest.mark.parametrize("gain, passes", [(1.049, True), (0.951, True), (1.051, False), (0.949, False)],
                         ids=["high_inside", "low_inside", "high_past", "low_past"])
def test_tracking_limit(gain, passes):
    if passes:
        ms_thd.check_tracking(gain * ms_thd.AMPLITUDE_V)
    else:
        with pytest.raises(HandError, match="MS does not track"):
            ms_thd.check_tracking(gain * ms_thd.AMPLITUDE_V)


# Bench set-up

@pytest.mark.parametrize("width, fingers", [(4, 1), (6, 1), (6.1, 2), (8, 2), (12, 2), (16, 3), (24, 4)])
def test_fingers_at_most_6_um(width, fingers):
    assert ms_thd.finger_count(width) == fingers
    assert width / fingers <= ms_thd.FINGER_MAX_UM


@pytest.mark.parametrize("fall", [0, -1, 6.0, 7.5])
def test_fall_outside_hold_refused(fall):
    with pytest.raises(HandError, match="outside 0 to 6.0 ns"):
        ms_thd.thd_deck(WIDTH_UM, fall, True, CORNER)


def test_sweep_runs_the_track_hold_corners():
    corners = ms_thd.locked_corners()
    print("locked corners: " + ", ".join(f"{c['name']} (mos_{c['process']}, cap_{c.get('cap', 'typ')}, {c['temp']} C)"
                                         for c in corners))
    assert [corner["name"] for corner in corners] == ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
    assert ms_thd.resolve_corner("sf_hot") == {"name": "sf_hot", "process": "sf", "vdd": 3.3, "temp": 85,
                                               "cap": "bcs", "res": "wcs"}


def test_three_parallel_runs_refused():
    with pytest.raises(HandError, match="3 parallel ngspice runs"):
        ms_thd.sweep([WIDTH_UM], [FALL_NS], [CORNER], jobs=3)


def test_hold_capacitor_side_matches_hand():
    # 1.5 fF/um2 on the area and 0.04 fF/um on the perimeter, from the kit's cap_typ and cmim_core
    area, perimeter = 1.5, 0.04
    side = (-4 * perimeter + math.sqrt(16 * perimeter**2 + 4 * area * 1000)) / (2 * area)
    print(f"1 pF cap_cmim: {ms_thd.hold_side_um():.5f} um square, hand {side:.5f} um")
    assert ms_thd.hold_side_um() == pytest.approx(side, rel=1e-6)


def test_gate_at_zero_input_matches_primitive_ron():
    # at vin = 0 the Eq. 13 gate sits at VDD, the bare-device bench of primitive_hand
    corner = ms_thd.resolve_corner(CORNER)
    width = ms_thd.FINGER_MAX_UM
    bench = ms_thd.ron_at(width, 0.0, corner)
    reference = hand.device_ron("nmos", width, ms_thd.LENGTH_UM, corner)
    print(f"Ron at vin 0 V, {width} um: {bench:.2f} ohm, primitive_hand {reference:.2f} ohm")
    assert bench == pytest.approx(reference, rel=RON_TOLERANCE)


def test_settling_figures(ron_settling):
    expected = math.log(2.8 / 1e-4) * ron_settling["ron_ohm"] * 1.02e-12 * 1e9
    print(f"Ron {ron_settling['ron_ohm']:.1f} ohm at {ron_settling['worst_input_v']} V: settles in "
          f"{ron_settling['settle_ns']:.3f} ns, hand {expected:.3f} ns, of {ron_settling['available_ns']} ns")
    assert ron_settling["worst_input_v"] == 3.05
    assert ron_settling["settle_ns"] == pytest.approx(expected, rel=1e-9)
    assert ron_settling["available_ns"] == 45
    assert ron_settling["settles"]
    json.loads(json.dumps(ron_settling))


def test_wider_switch_halves_ron(ron_settling):
    wide = ms_thd.settling(2 * WIDTH_UM, CORNER)
    ratio = wide["ron_ohm"] / ron_settling["ron_ohm"]
    print(f"Ron at {2 * WIDTH_UM} um over Ron at {WIDTH_UM} um: {ratio:.4f}")
    assert ratio == pytest.approx(0.5, rel=0.05)


# Picks

@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)], ids=["worst_last", "worst_first"])
def test_worst_ron_picks_largest(order):
    rons = dict(zip((0.25, 3.05), order))
    level, ron = ms_thd.worst_ron(rons)
    assert ron == 2.0 and rons[level] == 2.0


def synthetic_point(width, corner, thd, fit=None, variant="bottom_plate", fall=1.0):
    return {"width_um": width, "corner": corner, "thd_db": thd, "thd_fit_db": thd if fit is None else fit,
            "variant": variant, "fall_ns": fall}


def synthetic_settling(width, corner, settles=True):
    return {"width_um": width, "corner": corner, "settles": settles, "settle_ns": 50.0 if not settles else 5.0,
            "available_ns": 45.0}


@pytest.mark.parametrize("first, second", [(-71.0, -69.0), (-69.0, -71.0)], ids=["worst_last", "worst_first"])
def test_worst_point_picks_highest(first, second):
    points = [synthetic_point(8, "tt", first), synthetic_point(8, "ss_cold", second)]
    assert ms_thd.worst_point(points)["thd_db"] == -69.0
    by_fit = [synthetic_point(8, "tt", -75, fit=first), synthetic_point(8, "ss_cold", -75, fit=second)]
    assert ms_thd.worst_point(by_fit)["thd_fit_db"] == -69.0


@pytest.mark.parametrize("worst, width", [(-70.01, 8), (-69.99, 12)], ids=["inside", "past"])
@pytest.mark.parametrize("reverse", [False, True], ids=["ascending", "descending"])
def test_suggestion_smallest_width_at_target(worst, width, reverse):
    points = []
    for size, level in ((8, worst), (12, -75.0), (16, -78.0)):
        points += [synthetic_point(size, "tt", level - 3), synthetic_point(size, "ss_cold", level),
                   synthetic_point(size, "tt", -40.0, variant="grounded"), synthetic_point(size, "tt", -40.0, fall=2.0)]
    settlings = [synthetic_settling(size, corner) for size in (8, 12, 16) for corner in ("tt", "ss_cold")]
    if reverse:
        points.reverse()
        settlings.reverse()
    suggestion = ms_thd.suggest_width(points, settlings)
    print(f"worst at 8 um {worst} dB: suggestion {suggestion['width_um']} um, rejected {suggestion['rejected']}")
    assert suggestion["width_um"] == width


def test_suggestion_needs_settling():
    points = [synthetic_point(size, corner, -75.0) for size in (8, 12) for corner in ("tt", "ss_cold")]
    settlings = [synthetic_settling(8, "tt"), synthetic_settling(8, "ss_cold", settles=False),
                 synthetic_settling(12, "tt"), synthetic_settling(12, "ss_cold")]
    suggestion = ms_thd.suggest_width(points, settlings)
    assert suggestion["width_um"] == 12
    assert "settles in 50.0 ns at ss_cold" in suggestion["rejected"][0]


def test_suggestion_refuses_missing_corner():
    points = [synthetic_point(8, "tt", -75.0), synthetic_point(12, "tt", -75.0), synthetic_point(12, "ss_cold", -75.0),
              dict(synthetic_point(8, "ss_cold", 0.0), error="ngspice failed")]
    settlings = [synthetic_settling(size, corner) for size in (8, 12) for corner in ("tt", "ss_cold")]
    suggestion = ms_thd.suggest_width(points, settlings)
    assert suggestion["width_um"] == 12
    assert "no result at ss_cold" in suggestion["rejected"][0]
