# Device figures of the hv models

import argparse
import math
import re
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

import primitive_hand as hand
from primitive_hand import HandError

TRACK_HOLD_LIMITS = hand.ROOT / "signoff" / "track_hold.limits.toml"

KINDS = ("nmos", "pmos")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
OUTPUT = "out.txt"

# Small-signal gate and junction runs
AC_FREQUENCY = 1e6
INVERSION_VGS = 3.3
FIT_WIDTH_UM = 10.0
RATED_LENGTHS_UM = {"nmos": (0.6, 1.2, 2.4), "pmos": (0.5, 1.0, 2.0)}

# Transfer sweeps, by the maximum-slope method of the SG13G2 Process Specification, Attachment A.a1
THRESHOLD_VDS = 0.05
GATE_STEP = 0.005
CRITERION_CURRENT_A = 100e-9

# Drain diffusions at W = 10 um as (AD um2, PD um): a base, more area, more perimeter, and none.
# The source gets a fixed nonzero AS, because the kit recomputes every diffusion when AS is 0.
JUNCTION_GEOMETRIES = ((10.0, 22.0), (30.0, 22.0), (10.0, 42.0), (0.0, 0.0))
JUNCTION_SOURCE = "as=10p ps=22u"

# Wells as (W um, L um), enough to separate area, perimeter and the fixed corner term
NWELL_GEOMETRIES = ((10.0, 10.0), (20.0, 20.0), (10.0, 40.0))

# The kit has no plain n-well-to-substrate junction model, Magic's extraction rules leave the well
# capacitance open, and the process specification lists none. ddnwpsub in diodes.lib is the n-well
# and n-buried-layer box of isolbox against the substrate, fitted in reverse on a test field with
# separate area, sidewall and corner terms. The only other one, dsub_2kv_mod in sg13g2_esd.lib,
# lumps the ESD diode's well into an area term and gives less than half of ddnwpsub on a
# 12 um by 10 um well, so ddnwpsub is used as the bound that does not overstate the boost.
NWELL_SOURCE = ("diodes.lib ddnwpsub (isolbox n-well to substrate: doutcaparea_mod area and "
                "sidewall, doutcapcorner_mod corners), ngspice AC at the corner temperature")

LEAKAGE_WIDTH_UM = 10.0

# Figures of the command
SWITCH_SIZES = ((24.0, 0.45), (8.0, 0.6))
SWITCH_POINTS = ((3.3, 0.25), (2.7, 3.05))
THRESHOLD_SIZES = {(8.0, 0.6): (0.0, 0.25, 0.95, 1.65, 2.35, 3.05), (24.0, 0.45): (0.25, 3.05)}
JUNCTION_BIASES = (0.0, 3.3)
LEAKAGE_LENGTHS = {"nmos": (0.45, 0.6), "pmos": (0.5,)}


# Inputs

def polarity(kind):
    if kind not in KINDS:
        raise HandError(f"unknown device kind '{kind}', expected one of {', '.join(KINDS)}")
    return 1 if kind == "nmos" else -1


def corner_values(corner):
    name = corner.get("name", "unnamed")
    for key in ("process", "temp", "vdd"):
        if key not in corner:
            raise HandError(f"corner {name} has no '{key}'")
    if corner["process"] not in PROCESSES:
        raise HandError(f"corner {name}: process '{corner['process']}' is none of {', '.join(PROCESSES)}")
    return corner["process"], float(corner["temp"]), float(corner["vdd"])


def tag(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


# Decks

def instance(kind, name, nodes, width_um, length_um, extra=""):
    polarity(kind)
    return f"X{name} {nodes} sg13_hv_{kind} w={width_um}u l={length_um}u ng=1 m=1{extra}"


def deck(title, corner, body, analysis, vectors, library=None):
    process, temp, _ = corner_values(corner)
    library = library or f".lib cornerMOShv.lib mos_{process}"
    return "\n".join([
        title,
        library,
        f".temp {temp}",
        *body,
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *analysis,
        f"wrdata {OUTPUT} {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ])


# ngspice runs

def launch(text, workdir):
    hand.run_batch(text, workdir)


def read_table(path, columns, rows=None):
    path = Path(path)
    if not path.is_file():
        raise HandError(f"ngspice wrote no output: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or re.fullmatch(hand.NUMBER, lines[0][0]):
        raise HandError(f"{path}: expected a header of vector names, found {lines[:1]}")
    if len(lines[0]) != columns:
        raise HandError(f"{path}: header has {len(lines[0])} columns, expected {columns}")
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != columns:
            raise HandError(f"{path}: line {number} has {len(row)} columns, expected {columns}")
        if not all(re.fullmatch(hand.NUMBER, value) for value in row):
            raise HandError(f"{path}: line {number} is not all numbers: {' '.join(row)}")
    found = len(lines) - 1
    if found == 0 or (rows is not None and found != rows):
        raise HandError(f"{path}: {found} data lines, expected {rows or 'at least 1'}")
    return np.array(lines[1:], dtype=float)


def simulate(text, columns, rows=None):
    with tempfile.TemporaryDirectory(prefix="devices_") as workdir:
        launch(text, workdir)
        return read_table(Path(workdir) / OUTPUT, columns, rows)


def ac_capacitances(table, count):
    """Capacitance seen by each AC source of 1 V, from the imaginary part of its current."""
    if table.shape != (1, 1 + 2 * count):
        raise HandError(f"AC table is {table.shape[0]} by {table.shape[1]}, expected 1 by {1 + 2 * count}")
    frequency = table[0, 0]
    if not math.isclose(frequency, AC_FREQUENCY, rel_tol=1e-6):
        raise HandError(f"AC table is at {frequency:g} Hz, expected {AC_FREQUENCY:g} Hz")
    return -table[0, 2::2] / (2 * math.pi * frequency)


def sweep_points(start, stop, step):
    return int(round(abs(stop - start) / step)) + 1


# Gate capacitance

def gate_capacitances(kind, devices, corner):
    body = []
    for k, (width_um, length_um, vg, vs, vd, vb) in enumerate(devices):
        body += [f"Vg{k} g{k} 0 dc {vg} ac 1", f"Vs{k} s{k} 0 {vs}", f"Vd{k} d{k} 0 {vd}", f"Vb{k} b{k} 0 {vb}",
                 instance(kind, k, f"d{k} g{k} s{k} b{k}", width_um, length_um)]
    text = deck(f"Gate capacitance of sg13_hv_{kind}", corner, body,
                [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"], [f"i(Vg{k})" for k in range(len(devices))])
    return ac_capacitances(simulate(text, 1 + 2 * len(devices), 1), len(devices))


def gate_cgg(kind, w_um, l_um, vg, vs, vd, vb, corner):
    return float(gate_capacitances(kind, [(w_um, l_um, vg, vs, vd, vb)], corner)[0])


def gate_cgg_curve(kind, w_um, l_um, vin, vg_values, corner):
    bulk = 0.0 if polarity(kind) > 0 else corner_values(corner)[2]
    devices = [(w_um, l_um, vg, vin, vin, bulk) for vg in vg_values]
    return gate_capacitances(kind, devices, corner)


def gate_cgg_parts(kind, w_um, l_um, vg, vs, vd, vb, corner):
    """The model's own operating-point split: intrinsic cgg (gate to channel and bulk) and the two overlaps."""
    model = f"@n.xm.nsg13_hv_{kind}"
    body = [f"Vg g 0 {vg}", f"Vs s 0 {vs}", f"Vd d 0 {vd}", f"Vb b 0 {vb}",
            instance(kind, "m", "d g s b", w_um, l_um)]
    analysis = ["op", f"let intrinsic = {model}[cgg]", f"let source_overlap = {model}[cgsol]",
                f"let drain_overlap = {model}[cgdol]"]
    table = simulate(deck(f"Gate capacitance parts of sg13_hv_{kind}", corner, body, analysis,
                          ["intrinsic", "source_overlap", "drain_overlap"]), 4, 1)
    return {"intrinsic_f": float(table[0, 1]), "overlap_f": float(table[0, 2] + table[0, 3])}


def oxide_and_overlap(kind, corner):
    sign = polarity(kind)
    _, _, vdd = corner_values(corner)
    lengths = RATED_LENGTHS_UM[kind]
    level = 0.0 if sign > 0 else vdd

    # measure every length in inversion and at VGS = 0 in one run
    devices = [(FIT_WIDTH_UM, length, level + sign * vgs, level, level, level)
               for vgs in (INVERSION_VGS, 0.0) for length in lengths]
    capacitances = gate_capacitances(kind, devices, corner).reshape(2, len(lengths))

    # fit against length, so overlap and fringe fall into the intercept
    width = FIT_WIDTH_UM * 1e-6
    lengths_m = np.array(lengths) * 1e-6
    result = {}
    for state, row in zip(("", "_off"), capacitances):
        slope, intercept = np.polyfit(lengths_m, row, 1)
        if not slope > 0:
            raise HandError(f"sg13_hv_{kind} gate capacitance does not grow with length (slope {slope:g} F/m)")
        result["cox_f_per_m2" if not state else "cgg_off_f_per_m2"] = float(slope / width)
        result[f"cov{state}_f_per_m"] = float(intercept / width / 2)
    return result


# Threshold

def transfer_curves(kind, w_um, l_um, vsb_values, corner):
    """Drain current against gate voltage at |VDS| = 50 mV, one curve per source-bulk bias, both made positive."""
    sign = polarity(kind)
    _, _, vdd = corner_values(corner)
    body = ["Vgate gate 0 0"]
    for k, vsb in enumerate(vsb_values):
        body += [f"Vd{k} d{k} 0 {sign * THRESHOLD_VDS}", f"Vb{k} b{k} 0 {-sign * vsb}",
                 instance(kind, k, f"d{k} gate 0 b{k}", w_um, l_um)]
    stop = sign * vdd
    text = deck(f"Transfer curves of sg13_hv_{kind}", corner, body, [f"dc Vgate 0 {stop} {sign * GATE_STEP}"],
                [f"i(Vd{k})" for k in range(len(vsb_values))])
    table = simulate(text, 1 + len(vsb_values), sweep_points(0, stop, GATE_STEP))
    return sign * table[:, 0], -sign * table[:, 1:].T


def extrapolated_threshold(gate, current, vds=THRESHOLD_VDS):
    transconductance = np.gradient(current, gate)
    peak = int(np.argmax(transconductance))
    if peak < 2 or peak > len(gate) - 3 or not transconductance[peak] > 0:
        raise HandError(f"the transconductance peaks at the end of the gate sweep ({gate[peak]:g} V), "
                        "so there is no threshold inside it")

    # fit the steepest five points and extrapolate to zero current
    window = slice(peak - 2, peak + 3)
    slope, intercept = np.polyfit(gate[window], current[window], 1)
    return -intercept / slope - vds / 2


def crossing_voltage(gate, current, level):
    above = np.nonzero(current >= level)[0]
    if not above.size:
        raise HandError(f"the drain current never reaches {level:g} A in the gate sweep")
    first = above[0]
    if first == 0:
        raise HandError(f"the drain current is already {current[0]:g} A at the start of the gate sweep, "
                        f"above {level:g} A")
    low, high = current[first - 1], current[first]
    return gate[first - 1] + (level - low) / (high - low) * (gate[first] - gate[first - 1])


def threshold(kind, w_um, l_um, vsb_values, corner):
    gate, currents = transfer_curves(kind, w_um, l_um, vsb_values, corner)
    return polarity(kind) * np.array([extrapolated_threshold(gate, current) for current in currents])


def threshold_constant_current(kind, w_um, l_um, vsb_values, corner, current_a=CRITERION_CURRENT_A):
    gate, currents = transfer_curves(kind, w_um, l_um, vsb_values, corner)
    level = current_a * w_um / l_um
    return polarity(kind) * np.array([crossing_voltage(gate, current, level) for current in currents])


# On-resistance

def on_resistance(kind, w_um, l_um, vgs, vin, corner):
    sign = polarity(kind)
    _, _, vdd = corner_values(corner)
    scalar = np.ndim(vgs) == 0 and np.ndim(vin) == 0
    vgs_values, vin_values = np.broadcast_arrays(np.atleast_1d(vgs), np.atleast_1d(vin))
    bulk = 0.0 if sign > 0 else vdd

    # Drive each drain from its own source through a controlled source on one common sweep, so
    # every pair shares one dc run. The controlled source is an ideal element of this bench only.
    body = ["Vsweep sweep 0 0"]
    for k, (drive, level) in enumerate(zip(vgs_values, vin_values)):
        body += [f"Vs{k} s{k} 0 {level}", f"Vg{k} g{k} 0 {level + sign * drive}", f"Vb{k} b{k} 0 {bulk}",
                 f"Ed{k} d{k} s{k} sweep 0 1", instance(kind, k, f"d{k} g{k} s{k} b{k}", w_um, l_um)]
    span, step = hand.SWEEP_SPAN, hand.SWEEP_STEP
    text = deck(f"Drain sweeps of sg13_hv_{kind}", corner, body, [f"dc Vsweep {-span} {span} {step}"],
                [f"i(Ed{k})" for k in range(len(vgs_values))])
    table = simulate(text, 1 + len(vgs_values), sweep_points(-span, span, step))

    voltage = table[:, 0]
    resistances = np.array([1 / hand.slope_at_origin(voltage, -table[:, 1 + k]) for k in range(len(vgs_values))])
    return float(resistances[0]) if scalar else resistances


# Junctions

def junction(kind, corner, reverse_bias_v):
    sign = polarity(kind)
    _, _, vdd = corner_values(corner)
    length = RATED_LENGTHS_UM[kind][0]
    bulk = 0.0 if sign > 0 else vdd
    level = bulk + sign * reverse_bias_v

    # hold gate, source and drain at one level, so the device is off with VGS = VDS = 0
    body = [f"Vlevel level 0 {level}", f"Vb b 0 {bulk}"]
    for k, (area_um2, perimeter_um) in enumerate(JUNCTION_GEOMETRIES):
        extra = f" {JUNCTION_SOURCE} ad={area_um2}p pd={perimeter_um}u"
        body += [f"Vd{k} d{k} 0 dc {level} ac 1", instance(kind, k, f"d{k} level level b", FIT_WIDTH_UM, length, extra)]
    text = deck(f"Drain junctions of sg13_hv_{kind}", corner, body, [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"],
                [f"i(Vd{k})" for k in range(len(JUNCTION_GEOMETRIES))])
    base, more_area, more_perimeter, bare = ac_capacitances(simulate(text, 1 + 2 * len(JUNCTION_GEOMETRIES), 1),
                                                            len(JUNCTION_GEOMETRIES))

    # Separate by differences, which cancel the gate overlap. The model takes only the part of PD
    # beyond W as isolation edge and puts W on the gate edge, so the bare device keeps the overlap
    # and the gate-edge junction, and PD must stay above W in every geometry.
    (area_0, perimeter_0), (area_1, _), (_, perimeter_2) = JUNCTION_GEOMETRIES[:3]
    return {
        "area_f_per_m2": float((more_area - base) / ((area_1 - area_0) * 1e-12)),
        "perimeter_f_per_m": float((more_perimeter - base) / ((perimeter_2 - perimeter_0) * 1e-6)),
        "gate_side_f_per_m": float(bare / (FIT_WIDTH_UM * 1e-6)),
    }


def nwell_substrate(corner, reverse_bias_v):
    corner_values(corner)
    body = []
    for k, (width_um, length_um) in enumerate(NWELL_GEOMETRIES):
        body += [f"Vw{k} w{k} 0 dc {reverse_bias_v} ac 1", f"Xw{k} w{k} 0 ddnwpsub w={width_um}u l={length_um}u"]
    text = deck("N-well to substrate", corner, body, [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"],
                [f"i(Vw{k})" for k in range(len(NWELL_GEOMETRIES))], library=".lib cornerDIO.lib dio_tt")
    capacitances = ac_capacitances(simulate(text, 1 + 2 * len(NWELL_GEOMETRIES), 1), len(NWELL_GEOMETRIES))

    # solve area, perimeter and the fixed corner term from the three wells
    geometry = np.array([[w * l * 1e-12, 2 * (w + l) * 1e-6, 1.0] for w, l in NWELL_GEOMETRIES])
    area, perimeter, corners = np.linalg.solve(geometry, capacitances)
    return {"area_f_per_m2": float(area), "perimeter_f_per_m": float(perimeter), "corner_f": float(corners),
            "source": NWELL_SOURCE}


# Leakage

def leakage_per_um(kind, l_um, corner):
    sign = polarity(kind)
    _, _, vdd = corner_values(corner)
    level = 0.0 if sign > 0 else vdd
    body = [f"Vd d 0 {level + sign * vdd}", f"Vlevel level 0 {level}",
            instance(kind, "m", "d level level level", LEAKAGE_WIDTH_UM, l_um)]
    table = simulate(deck(f"Off current of sg13_hv_{kind}", corner, body, ["op"], ["i(Vd)"]), 2, 1)

    # the off current flows into an nmos drain and out of a pmos drain
    current = -sign * table[0, 1]
    if not current > 0:
        raise HandError(f"sg13_hv_{kind} off current at L {l_um} um flows the wrong way ({-table[0, 1]:g} A "
                        "into the drain)")
    return float(current / LEAKAGE_WIDTH_UM)


# Figures

def figures(corner):
    values = {}
    vdd = corner_values(corner)[2]

    # oxide, overlap and drain junctions of both kinds
    for kind in KINDS:
        oxide = oxide_and_overlap(kind, corner)
        values[f"cox_{kind}_ff_per_um2"] = oxide["cox_f_per_m2"] * 1e3
        values[f"cov_{kind}_ff_per_um"] = oxide["cov_f_per_m"] * 1e9
        values[f"cgg_off_{kind}_ff_per_um2"] = oxide["cgg_off_f_per_m2"] * 1e3
        values[f"cov_off_{kind}_ff_per_um"] = oxide["cov_off_f_per_m"] * 1e9
        for bias in JUNCTION_BIASES:
            parts = junction(kind, corner, bias)
            values[f"cj_area_{kind}_{tag(bias)}v_ff_per_um2"] = parts["area_f_per_m2"] * 1e3
            values[f"cj_perimeter_{kind}_{tag(bias)}v_ff_per_um"] = parts["perimeter_f_per_m"] * 1e9
            values[f"cj_gate_side_{kind}_{tag(bias)}v_ff_per_um"] = parts["gate_side_f_per_m"] * 1e9

    # Switch gate capacitance in inversion and on-resistance. The intrinsic cgg is the model's own
    # operating-point figure without the two gate overlaps (about 10 fF each at 24 um), which is
    # what the 41 fF of the hand analysis table counts; the AC total is what loads the gate node.
    vgs, vin = SWITCH_POINTS[0]
    for width, length in SWITCH_SIZES:
        size = f"w{tag(width)}_l{tag(length)}"
        bias = (vin + vgs, vin, vin, 0.0)
        values[f"cgg_nmos_{size}_ff"] = gate_cgg("nmos", width, length, *bias, corner) * 1e15
        values[f"cgg_intrinsic_nmos_{size}_ff"] = gate_cgg_parts("nmos", width, length, *bias, corner)["intrinsic_f"] * 1e15
        drives, levels = zip(*SWITCH_POINTS)
        resistances = on_resistance("nmos", width, length, drives, levels, corner)
        for (drive, level), resistance in zip(SWITCH_POINTS, resistances):
            values[f"ron_nmos_{size}_vgs{tag(drive)}_vin{tag(level)}_ohm"] = resistance

    # Threshold by both methods. Extrapolation from the steepest slope lands 50 mV to 90 mV above
    # the constant-current criterion, and the model's own vth sits with the latter.
    for (width, length), biases in THRESHOLD_SIZES.items():
        size = f"w{tag(width)}_l{tag(length)}"
        extrapolated = threshold("nmos", width, length, biases, corner)
        constant = threshold_constant_current("nmos", width, length, biases, corner)
        for bias, first, second in zip(biases, extrapolated, constant):
            values[f"vth_nmos_{size}_vsb{tag(bias)}_v"] = first
            values[f"vth_cc_nmos_{size}_vsb{tag(bias)}_v"] = second

    # n-well to substrate
    for bias in JUNCTION_BIASES:
        well = nwell_substrate(corner, bias)
        values[f"cj_area_nwell_{tag(bias)}v_ff_per_um2"] = well["area_f_per_m2"] * 1e3
        values[f"cj_perimeter_nwell_{tag(bias)}v_ff_per_um"] = well["perimeter_f_per_m"] * 1e9
        values[f"cj_corners_nwell_{tag(bias)}v_ff"] = well["corner_f"] * 1e15

    # off current
    for kind, lengths in LEAKAGE_LENGTHS.items():
        for length in lengths:
            values[f"leakage_{kind}_l{tag(length)}_{tag(vdd)}v_pa_per_um"] = leakage_per_um(kind, length, corner) * 1e12
    return values


def largest(by_corner, figure):
    """The corner with the largest value of one figure, as (name, value)."""
    if not by_corner:
        raise HandError("no corners to compare")
    missing = [name for name, values in by_corner.items() if figure not in values]
    if missing:
        raise HandError(f"figure {figure} missing at {', '.join(missing)}")
    name = max(by_corner, key=lambda corner: by_corner[corner][figure])
    return name, by_corner[name][figure]


def main():
    parser = argparse.ArgumentParser(description="Device figures of sg13_hv_nmos and sg13_hv_pmos from ngspice")
    parser.add_argument("--corner", action="append", help="corner name (default: every locked corner)")
    arguments = parser.parse_args()

    # measure each corner
    start = time.monotonic()
    names = arguments.corner or [corner["name"] for corner in hand.read_corners(TRACK_HOLD_LIMITS)]
    by_corner = {}
    for name in names:
        corner = hand.corner_named(name, TRACK_HOLD_LIMITS)
        print(f"devices: corner {name} (mos_{corner['process']}, {corner['temp']} C)", file=sys.stderr)
        by_corner[name] = figures(corner)
        print(f"[{name}]")
        for figure, value in by_corner[name].items():
            print(f"{figure} = {value:.4g}")
        print(f"nwell_source = {NWELL_SOURCE}")
        print()

    # name the worst corner for leakage
    for figure in by_corner[names[0]]:
        if figure.startswith("leakage_"):
            worst, value = largest(by_corner, figure)
            print(f"worst {figure} = {value:.4g} at {worst}")
    print(f"devices: {len(names)} corners in {time.monotonic() - start:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except HandError as error:
        sys.exit(f"devices: {error}")
