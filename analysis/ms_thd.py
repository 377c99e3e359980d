# Main-switch THD with an ideal gate

import argparse
import functools
import json
import math
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from scipy.optimize import brentq

import primitive_hand as hand
import spectrum
from primitive_hand import HandError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "track_hold.limits.toml"
JSON_PATH = ROOT / "build" / "analysis" / "ms_thd.json"
HELD_FILE = "held.txt"

# Clock and stimulus
CLOCK_HZ = 10e6
PERIOD_NS = 100.0
TRACK_NS = 50.0
CYCLES = 7
SAMPLES = 64
SETTLING_PERIODS = 1
READ_BEFORE_TRACK_NS = 1.0
MIDSCALE_V = 1.65
AMPLITUDE_V = 1.4
SOURCE_OHM = 50
PROBE_F = 20e-15

# Main switch and its gate
LENGTH_UM = 0.6
FINGER_MAX_UM = 6.0
# Cg / (Cboot + Cg), for 2.8 V of gate drive at vin = 3.05 V
BOOST_RATIO = 0.5 / 3.05
RISE_NS = 0.5

# Hold capacitor and bottom-plate switch
HOLD_F = 1e-12
BOTTOM_WIDTH_UM = 30
BOTTOM_FINGERS = 6
BOTTOM_LEAD_NS = 0.3
BOTTOM_CLOSE_NS = 6.0
BOTTOM_EDGE_NS = 0.1
BOTTOM_PARASITIC_F_PER_UM2 = 0.02e-15

# Transient accuracy. Tighten reltol so that the step control refines the hold edge: at the
# default 1e-3 and 50 ps the bottom-plate THD at 8 um came out 11 dB above a 2 ps run.
MAX_STEP_PS = 50
RELTOL = 1e-5

# Settling of a full-scale step in track, after the pre-charge
INPUT_LEVELS = (0.25, 0.95, 1.65, 2.35, 3.05)
STEP_V = 2.8
SETTLED_V = 1e-4
PRECHARGE_NS = 5.0
RON_SPAN_V = 0.02
RON_STEP_V = 0.0025

# A held fundamental further than this from the source amplitude means MS did not track
TRACKING_TOLERANCE = 0.05

DEFAULT_WIDTHS = (4, 8, 12, 16, 24)
DEFAULT_FALLS = (0.25, 0.5, 1, 2)
VARIANTS = (False, True)
SUGGESTION_FALL_NS = 1.0
SUGGESTION_TARGET_DB = -70.0
MAX_JOBS = 2


# Bench geometry and timing

def variant_name(bottom_plate):
    return "bottom_plate" if bottom_plate else "grounded"


def finger_count(width_um):
    if not width_um > 0:
        raise HandError(f"MS width {width_um} um is not positive")
    return max(1, math.ceil(width_um / FINGER_MAX_UM - 1e-9))


def input_hz():
    return CYCLES / SAMPLES * CLOCK_HZ


def sample_times_ns():
    first = (SETTLING_PERIODS + 1) * PERIOD_NS - READ_BEFORE_TRACK_NS
    return [first + index * PERIOD_NS for index in range(SAMPLES)]


def hold_edge_ns(index):
    """Start of the gate's fall in the period whose hold gives sample index."""
    return (SETTLING_PERIODS + index) * PERIOD_NS + TRACK_NS


@functools.lru_cache(maxsize=None)
def hold_side_um():
    """Side of the square cap_cmim that gives 1 pF at cap_typ and its nominal temperature."""
    model = hand.read_cmim(None, "typ")
    return brentq(lambda side: hand.cmim_capacitance(model, side * 1e-6, side * 1e-6, model.tnom) - HOLD_F,
                  1.0, 1000.0, xtol=1e-9)


def locked_corners():
    return hand.read_corners(LIMITS)


def resolve_corner(corner):
    return hand.corner_named(corner, LIMITS) if isinstance(corner, str) else corner


# Decks

def thd_deck(width_um, fall_ns, bottom_plate, corner, max_step_ps=MAX_STEP_PS):
    corner = resolve_corner(corner)
    if not 0 < fall_ns < BOTTOM_CLOSE_NS:
        raise HandError(f"gate fall {fall_ns} ns is outside 0 to {BOTTOM_CLOSE_NS} ns, "
                        "where Mbp closes again")
    if not max_step_ps > 0:
        raise HandError(f"maximum step {max_step_ps} ps is not positive")
    side = hold_side_um()
    times = sample_times_ns()
    bottom = "bp" if bottom_plate else "0"
    lines = [
        f"* MS at {width_um} um with an ideal Eq. 13 gate, {fall_ns} ns fall, {variant_name(bottom_plate)} hold capacitor",
        f".lib cornerMOShv.lib mos_{corner['process']}",
        f".lib cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
        f".param vdd = {corner['vdd']}",
        f".param boost_ratio = {BOOST_RATIO:.10g}",
        "",
        "* Analysis bench only: Vsource and Rsource are the specified input, Venvelope and Bgate an",
        "* ideal stand-in for the bootstrap circuit, Cprobe the probe load and Cbp the estimated",
        "* bottom-plate wiring.",
        f"Vsource source 0 SIN({MIDSCALE_V} {AMPLITUDE_V} {input_hz():.10g} 0 0 0)",
        f"Rsource source vin {SOURCE_OHM}",
        "",
        "* track level vin + VDD - k vin, falling from that level to 0 V at the hold edge",
        f"Venvelope envelope 0 PULSE(1 0 {TRACK_NS}n {fall_ns}n {RISE_NS}n {TRACK_NS - fall_ns}n {PERIOD_NS}n)",
        "Bgate g 0 V = (vdd + (1 - boost_ratio) * v(vin)) * v(envelope)",
        "",
        "* main switch, hold capacitor and probe",
        f"XMS vin g vout 0 sg13_hv_nmos w={width_um}u l={LENGTH_UM}u ng={finger_count(width_um)} m=1",
        f"XCH vout {bottom} cap_cmim w={side:.6f}u l={side:.6f}u",
        f"Cprobe vout 0 {PROBE_F:g}",
    ]
    if bottom_plate:
        width = BOTTOM_CLOSE_NS + BOTTOM_LEAD_NS - BOTTOM_EDGE_NS
        lines += [
            "",
            "* bottom-plate switch, open from just before the gate's fall until after MS is off",
            f"Vsample s 0 PULSE({corner['vdd']} 0 {TRACK_NS - BOTTOM_LEAD_NS}n {BOTTOM_EDGE_NS}n {BOTTOM_EDGE_NS}n "
            f"{width:g}n {PERIOD_NS}n)",
            f"XMbp bp s 0 0 sg13_hv_nmos w={BOTTOM_WIDTH_UM}u l={LENGTH_UM}u ng={BOTTOM_FINGERS} m=1",
            f"Cbp bp 0 {BOTTOM_PARASITIC_F_PER_UM2 * side**2:.6g}",
        ]
    lines += [
        "",
        f".option reltol={RELTOL:g}",
        ".control",
        "set num_threads=1",
        "setseed 1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran {PERIOD_NS}n {times[-1]}n {times[0]}n {max_step_ps}p",
        "linearize v(vout)",
        f"wrdata {HELD_FILE} v(vout)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ron_deck(width_um, vin, corner, output):
    corner = resolve_corner(corner)
    gate = vin + corner["vdd"] - BOOST_RATIO * vin
    return (
        f"* MS at {width_um} um, on-resistance at {vin} V with the Eq. 13 gate drive\n"
        f".lib cornerMOShv.lib mos_{corner['process']}\n"
        f".temp {corner['temp']}\n"
        "* Analysis bench only: ideal sources hold the input and the gate\n"
        f"Vinput source 0 {vin}\n"
        f"Vgate g 0 {gate:.6f}\n"
        "Vdrain drain source 0\n"
        f"XMS drain g source 0 sg13_hv_nmos w={width_um}u l={LENGTH_UM}u ng={finger_count(width_um)} m=1\n"
        ".control\n"
        "set num_threads=1\n"
        "setseed 1\n"
        "set wr_vecnames\n"
        "set wr_singlescale\n"
        f"dc Vdrain {-RON_SPAN_V} {RON_SPAN_V} {RON_STEP_V}\n"
        f"wrdata {output} -i(Vdrain)\n"
        ".endc\n"
        ".end\n"
    )


# Simulation

def run_deck(deck, workdir):
    """Run a THD deck in workdir and return the held record."""
    hand.run_batch(deck, workdir, timeout=900)
    return read_held(Path(workdir) / HELD_FILE)


def read_held(path):
    try:
        rows = spectrum.read_samples(path)
    except spectrum.SpectrumError as error:
        raise HandError(f"held record: {error}") from None
    if len(rows) != SAMPLES:
        raise HandError(f"{path}: {len(rows)} held samples, expected {SAMPLES}")
    for index, (time_s, expected_ns) in enumerate(zip(rows[:, 0], sample_times_ns())):
        if abs(time_s * 1e9 - expected_ns) > 1e-3:
            raise HandError(f"{path}: sample {index} read at {time_s * 1e9:.4f} ns, expected {expected_ns} ns")
    return rows[:, 1]


def check_tracking(amplitude_v, label=""):
    gain = amplitude_v / AMPLITUDE_V
    if not abs(gain - 1) <= TRACKING_TOLERANCE:
        raise HandError(f"{label}held fundamental {amplitude_v:.4g} V against {AMPLITUDE_V} V at the source "
                        f"({100 * (gain - 1):+.1f} %, allowed {100 * TRACKING_TOLERANCE:g} %): MS does not track")
    return gain


def measure(deck, label=""):
    """THD of one deck by FFT and by sine fit."""
    start = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="ms_thd_") as workdir:
        held = run_deck(deck, workdir)
    seconds = time.monotonic() - start

    # analyse the held record
    try:
        fft = spectrum.thd_fft(held, CYCLES, SAMPLES)
        fit = spectrum.thd_sine_fit(held, CYCLES, SAMPLES)
    except spectrum.SpectrumError as error:
        raise HandError(f"{label}{error}") from None
    check_tracking(fft["fundamental_amplitude"], label)

    return {
        "thd_db": fft["thd_db"],
        "thd_fit_db": fit["thd_db"],
        "sinad_db": fft["sinad_db"],
        "seconds": seconds,
        "methods_agree": spectrum.agree(fft["thd_db"], fit["thd_db"]),
        "largest_harmonic": fft["largest_harmonic"],
        "harmonics_dbc": fft["harmonics_dbc"],
        "amplitude_v": fft["fundamental_amplitude"],
        "phase_rad": fft["fundamental_phase"],
        "offset_v": fft["offset"],
    }


def run_point(width_um, fall_ns, bottom_plate, corner, max_step_ps=MAX_STEP_PS):
    corner = resolve_corner(corner)
    label = f"{corner['name']} {width_um} um {fall_ns} ns {variant_name(bottom_plate)}: "
    point = {
        "corner": corner["name"],
        "width_um": width_um,
        "fingers": finger_count(width_um),
        "fall_ns": fall_ns,
        "variant": variant_name(bottom_plate),
        "max_step_ps": max_step_ps,
    }
    point.update(measure(thd_deck(width_um, fall_ns, bottom_plate, corner, max_step_ps), label))
    return point


# Settling

def ron_at(width_um, vin, corner):
    with tempfile.TemporaryDirectory(prefix="ms_ron_") as workdir:
        voltage, current = hand.run_ngspice(ron_deck(width_um, vin, corner, "sweep.txt"), workdir, "sweep.txt")
    return 1 / float(hand.slope_at_origin(voltage, current))


def worst_ron(rons):
    """Input level with the largest on-resistance."""
    if not rons:
        raise HandError("no on-resistance to pick from")
    level = max(rons, key=rons.get)
    return level, rons[level]


def settling(width_um, corner):
    corner = resolve_corner(corner)
    rons = {vin: ron_at(width_um, vin, corner) for vin in INPUT_LEVELS}
    level, ron = worst_ron(rons)
    tau_ns = ron * (HOLD_F + PROBE_F) * 1e9
    settle_ns = math.log(STEP_V / SETTLED_V) * tau_ns
    available_ns = TRACK_NS - PRECHARGE_NS
    return {
        "corner": corner["name"],
        "width_um": width_um,
        "ron_ohm": ron,
        "worst_input_v": level,
        "ron_by_input_ohm": {f"{vin:g}": value for vin, value in rons.items()},
        "tau_ns": tau_ns,
        "settle_ns": settle_ns,
        "available_ns": available_ns,
        "settles": settle_ns <= available_ns,
    }


# Sweep

def describe(point):
    head = f"{point['corner']:8s} {point['width_um']:5g} um {point['fall_ns']:5g} ns {point['variant']:12s}"
    if "error" in point:
        return f"{head} FAILED: {point['error']}"
    flag = "" if point["methods_agree"] else "  FFT and fit disagree"
    return (f"{head} thd {point['thd_db']:7.2f} dB  fit {point['thd_fit_db']:7.2f} dB  "
            f"sinad {point['sinad_db']:6.2f} dB  H{point['largest_harmonic']}  {point['seconds']:5.1f} s{flag}")


def describe_settling(entry):
    if "error" in entry:
        return f"{entry['corner']:8s} {entry['width_um']:5g} um settling FAILED: {entry['error']}"
    return (f"{entry['corner']:8s} {entry['width_um']:5g} um settling: Ron {entry['ron_ohm']:.1f} ohm at "
            f"{entry['worst_input_v']} V, tau {entry['tau_ns']:.3f} ns, {entry['settle_ns']:.2f} ns to "
            f"{SETTLED_V * 1e3:g} mV of {entry['available_ns']:g} ns")


def sweep(widths, falls, corners, variants=VARIANTS, jobs=MAX_JOBS, max_step_ps=MAX_STEP_PS, report=print):
    if not 1 <= jobs <= MAX_JOBS:
        raise HandError(f"{jobs} parallel ngspice runs asked for, allowed 1 to {MAX_JOBS}")
    corners = [resolve_corner(corner) for corner in corners]
    lock = threading.Lock()

    def point_task(width, fall, bottom_plate, corner):
        try:
            point = run_point(width, fall, bottom_plate, corner, max_step_ps)
        except HandError as error:
            point = {"corner": corner["name"], "width_um": width, "fall_ns": fall,
                     "variant": variant_name(bottom_plate), "error": str(error)}
        with lock:
            report(describe(point))
        return "point", point

    def settling_task(width, corner):
        try:
            entry = settling(width, corner)
        except HandError as error:
            entry = {"corner": corner["name"], "width_um": width, "settles": False, "error": str(error)}
        with lock:
            report(describe_settling(entry))
        return "settling", entry

    # run every point and every settling figure, two ngspice runs at a time
    points, settlings = [], []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(settling_task, width, corner) for corner in corners for width in widths]
        futures += [pool.submit(point_task, width, fall, bottom_plate, corner)
                    for corner in corners for bottom_plate in variants for width in widths for fall in falls]
        for future in as_completed(futures):
            kind, result = future.result()
            (points if kind == "point" else settlings).append(result)

    order = {corner["name"]: index for index, corner in enumerate(corners)}
    points.sort(key=lambda p: (order[p["corner"]], p["variant"], p["width_um"], p["fall_ns"]))
    settlings.sort(key=lambda s: (order[s["corner"]], s["width_um"]))
    return points, settlings


def worst_point(points):
    """The point with the highest THD, by FFT and by fit."""
    if not points:
        raise HandError("no points to pick the worst from")
    return max(points, key=lambda point: max(point["thd_db"], point["thd_fit_db"]))


def suggest_width(points, settlings, fall_ns=SUGGESTION_FALL_NS, target_db=SUGGESTION_TARGET_DB):
    """Smallest width whose bottom-plate THD at fall_ns meets target_db at every corner and settles."""
    corners = sorted({point["corner"] for point in points})
    widths = sorted({point["width_um"] for point in points})
    reasons = []
    for width in widths:
        chosen = [point for point in points
                  if point["width_um"] == width and point["variant"] == "bottom_plate" and point["fall_ns"] == fall_ns]
        failed = [point for point in chosen if "error" in point]
        missing = sorted(set(corners) - {point["corner"] for point in chosen})
        settled = [entry for entry in settlings if entry["width_um"] == width]
        if failed or missing:
            reasons.append(f"{width:g} um: no result at {', '.join(missing + [p['corner'] for p in failed])}")
            continue
        worst = worst_point(chosen)
        worst_db = max(worst["thd_db"], worst["thd_fit_db"])
        slow = [entry for entry in settled if not entry["settles"]]
        if sorted(entry["corner"] for entry in settled) != corners:
            reasons.append(f"{width:g} um: settling not computed at every corner")
        elif worst_db > target_db:
            reasons.append(f"{width:g} um: {worst_db:.2f} dB at {worst['corner']}")
        elif slow and "error" in slow[0]:
            reasons.append(f"{width:g} um: settling failed at {slow[0]['corner']}")
        elif slow:
            reasons.append(f"{width:g} um: settles in {slow[0]['settle_ns']:.1f} ns at {slow[0]['corner']}, "
                           f"over {slow[0]['available_ns']:g} ns")
        else:
            return {"width_um": width, "worst_thd_db": worst_db, "worst_corner": worst["corner"],
                    "rejected": reasons}
    return {"width_um": None, "rejected": reasons}


def table(points, corner_name):
    """THD by FFT and fit per width and fall, both variants, at one corner or the worst of all."""
    rows = []
    for width in sorted({point["width_um"] for point in points}):
        for fall in sorted({point["fall_ns"] for point in points}):
            cells = []
            for variant in ("grounded", "bottom_plate"):
                chosen = [point for point in points if point["width_um"] == width and point["fall_ns"] == fall
                          and point["variant"] == variant and "error" not in point
                          and (corner_name is None or point["corner"] == corner_name)]
                if not chosen:
                    cells.append(f"{'-':>24s}")
                    continue
                worst = worst_point(chosen)
                where = f" {worst['corner']}" if corner_name is None else ""
                cells.append(f"{worst['thd_db']:7.2f} {worst['thd_fit_db']:7.2f}{where:>9s}")
            rows.append(f"{width:5g} {fall:5g}  " + "  ".join(cells))
    title = corner_name or "worst corner"
    header = f"{'W um':>5s} {'tf ns':>5s}  {'grounded fft / fit':>24s}  {'bottom plate fft / fit':>24s}"
    return [f"THD at {title}", header] + rows


def main():
    parser = argparse.ArgumentParser(description="THD of the main switch with an ideal Eq. 13 gate")
    parser.add_argument("--corner", nargs="+", action="extend", help="corner names (default: every locked corner)")
    parser.add_argument("--width", nargs="+", action="extend", type=float, help="MS widths in um")
    parser.add_argument("--fall", nargs="+", action="extend", type=float, help="gate fall times in ns")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel ngspice runs, at most {MAX_JOBS}")
    parser.add_argument("--max-step", type=float, default=MAX_STEP_PS, help="largest time step in ps")
    parser.add_argument("--json", type=Path, default=JSON_PATH, help="result file")
    arguments = parser.parse_args()

    corners = [resolve_corner(name) for name in arguments.corner] if arguments.corner else locked_corners()
    widths = arguments.width or list(DEFAULT_WIDTHS)
    falls = arguments.fall or list(DEFAULT_FALLS)

    # sweep
    print(f"ms_thd: {len(widths)} widths, {len(falls)} falls, 2 variants, corners "
          f"{' '.join(corner['name'] for corner in corners)}, CH {hold_side_um():.4f} um square")
    start = time.monotonic()
    points, settlings = sweep(widths, falls, corners, jobs=arguments.jobs, max_step_ps=arguments.max_step)
    sweep_seconds = time.monotonic() - start

    # tables and suggestion
    done = [point for point in points if "error" not in point]
    print()
    for corner_name in (["tt"] if any(p["corner"] == "tt" for p in done) else []) + [None]:
        print("\n".join(table(done, corner_name)))
        print()
    suggestion = suggest_width(points, settlings)
    if suggestion["width_um"] is None:
        print(f"suggestion: no width meets {SUGGESTION_TARGET_DB:g} dB with bottom-plate sampling and a "
              f"{SUGGESTION_FALL_NS:g} ns fall at every corner")
    else:
        print(f"suggestion: MS {suggestion['width_um']:g} um, worst {suggestion['worst_thd_db']:.2f} dB at "
              f"{suggestion['worst_corner']}")
    for reason in suggestion["rejected"]:
        print(f"  rejected {reason}")
    seconds = [point["seconds"] for point in done]
    if seconds:
        print(f"run time: one point {min(seconds):.1f} s to {max(seconds):.1f} s, "
              f"mean {sum(seconds) / len(seconds):.1f} s; sweep {sweep_seconds:.0f} s with {arguments.jobs} runs at a time")

    # write the results
    arguments.json.parent.mkdir(parents=True, exist_ok=True)
    arguments.json.write_text(json.dumps({
        "bench": {
            "clock_hz": CLOCK_HZ, "input_hz": input_hz(), "samples": SAMPLES, "cycles": CYCLES,
            "amplitude_v": AMPLITUDE_V, "midscale_v": MIDSCALE_V, "source_ohm": SOURCE_OHM, "probe_f": PROBE_F,
            "hold_side_um": hold_side_um(), "boost_ratio": BOOST_RATIO, "max_step_ps": arguments.max_step,
            "reltol": RELTOL,
        },
        "points": points,
        "settling": settlings,
        "suggestion": suggestion,
        "sweep_seconds": sweep_seconds,
    }, indent=1) + "\n")
    print(f"ms_thd: wrote {arguments.json}")

    failed = [entry for entry in points + settlings if "error" in entry]
    if failed:
        sys.exit(f"ms_thd: {len(failed)} of {len(points) + len(settlings)} runs failed")


if __name__ == "__main__":
    try:
        main()
    except HandError as error:
        sys.exit(f"ms_thd: {error}")
