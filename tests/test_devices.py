# Device figures against the model cards

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))

import devices  # noqa: E402
import ratio  # noqa: E402
import primitive_hand as hand  # noqa: E402
from primitive_hand import HandError  # noqa: E402

CASES = ROOT / "tests" / "cases"
EPSILON_0 = 8.8541878128e-12

# Poly depletion and the depth of the inversion layer add to the oxide, so the measured Cox sits
# below eps0 3.9 / TOXO (0.94 nmos, 0.90 pmos at tt); it can never exceed it.
COX_RANGE = (0.85, 1.0)

# The length fit predicts a fourth device within 1.5 %; a doubled overlap misses it by 24 %.
FIT_TOLERANCE = 0.03
PARTS_TOLERANCE = 0.01

# Extrapolation and the 100 nA x W/L criterion differ by up to 0.085 V (nmos, ss_cold).
THRESHOLD_AGREEMENT_V = 0.12

# A beta fitted at one point predicts the others within 14 %, the rest being mobility
# degradation that the square law leaves out; a factor of 2 is far outside.
SQUARE_LAW_TOLERANCE = 0.25
SMALL_STEP_TOLERANCE = 0.02

# The junction model's reference temperature is 21 C, which moves the 27 C figures by about 2 %.
JUNCTION_TOLERANCE = 0.05
NWELL_TOLERANCE = 0.01
# The model's off current per um falls 6 % from 10 um to 20 um of width (ff_hot).
LEAKAGE_TOLERANCE = 0.10
REVIEW_TOLERANCE = 0.10


# Helpers

check_ratio = ratio.check_ratio


check_range = ratio.check_range


def card_value(kind, parameter, corner):
    """A parameter of the hv PSP card, times its corner factor where the card names one."""
    path = hand.models_dir() / "sg13g2_moshv_parm.lib"
    match = re.search(rf"^\.model\s+sg13g2_hv_{kind}_psp\s(.*?)(?=^\.model|\Z)", hand.read_text(path), re.I | re.M | re.S)
    assert match, f"{path}: no card sg13g2_hv_{kind}_psp"
    value = re.search(rf"\b{parameter}\s*=\s*'?({hand.NUMBER})(?:\*(\w+))?'?", match.group(1), re.I)
    assert value, f"{path}: sg13g2_hv_{kind}_psp has no {parameter}"
    number = float(value.group(1))
    if value.group(2):
        corner_path = hand.models_dir() / "cornerMOShv.lib"
        section = hand.library_section(hand.read_text(corner_path), f"mos_{corner['process']}", corner_path)
        factor = re.search(rf"^\s*\.param\s+{value.group(2)}\s*=\s*({hand.NUMBER})", section, re.I | re.M)
        assert factor, f"{corner_path}: mos_{corner['process']} has no {value.group(2)}"
        number *= float(factor.group(1))
    return number


def diode_card(model):
    """Coefficients of a diode card in diodes.lib, with the xd-dependent ones at xd = 0."""
    path = hand.models_dir() / "diodes.lib"
    match = re.search(rf"^\.model\s+{model}\s(.*?)(?=^\.model|^\.ends)", hand.read_text(path), re.I | re.M | re.S)
    assert match, f"{path}: no card {model}"
    fields = {}
    for key, text in re.findall(r"^\+\s*(\w+)\s*=\s*(\S+)", match.group(1), re.M):
        expression = text.strip("'")
        assert re.fullmatch(r"(?:[0-9eE.+\-*/() ]|xds|sqrt)+", expression), f"{model} {key}: unexpected '{expression}'"
        fields[key.lower()] = eval(expression, {"__builtins__": {}}, {"xds": 0.0, "sqrt": math.sqrt})
    return fields


def junction_factor(reverse_bias, built_in, grading):
    return (1 + reverse_bias / built_in) ** -grading


# Comparisons at their edges

@pytest.mark.parametrize("measured, passes", [(109.9, True), (110.1, False), (90.1, True), (89.9, False),
                                              (200.0, False), (50.0, False)])
def test_check_ratio_edges(measured, passes):
    if passes:
        check_ratio("edge", measured, 100, REVIEW_TOLERANCE)
    else:
        with pytest.raises(AssertionError, match="past"):
            check_ratio("edge", measured, 100, REVIEW_TOLERANCE)


@pytest.mark.parametrize("ratio, passes", [(0.851, True), (0.849, False), (0.999, True), (1.001, False), (0.5, False)])
def test_check_range_edges(ratio, passes):
    if passes:
        check_range("edge", ratio, *COX_RANGE)
    else:
        with pytest.raises(AssertionError, match="outside"):
            check_range("edge", ratio, *COX_RANGE)


@pytest.fixture(scope="module")
def tt():
    return hand.corner_named("tt", devices.TRACK_HOLD_LIMITS)


@pytest.fixture(scope="module")
def ss_cold():
    return hand.corner_named("ss_cold", devices.TRACK_HOLD_LIMITS)


@pytest.fixture(scope="module")
def ff_hot():
    return hand.corner_named("ff_hot", devices.TRACK_HOLD_LIMITS)


@pytest.fixture(scope="module")
def tt_figures(tt):
    return devices.figures(tt)


# Gate capacitance

@pytest.mark.parametrize("kind", devices.KINDS)
def test_cox_against_oxide_thickness(kind, tt):
    measured = devices.oxide_and_overlap(kind, tt)["cox_f_per_m2"]
    hand_value = EPSILON_0 * card_value(kind, "epsroxo", tt) / card_value(kind, "toxo", tt)
    print(f"{kind}: Cox {measured * 1e3:.4f} fF/um2, eps0 epsrox / TOXO {hand_value * 1e3:.4f} fF/um2")
    check_range(f"cox_{kind}", measured / hand_value, *COX_RANGE)


@pytest.mark.parametrize("kind", devices.KINDS)
@pytest.mark.parametrize("state", ["inversion", "off"])
def test_length_fit_predicts_another_device(kind, state, tt):
    oxide = devices.oxide_and_overlap(kind, tt)
    suffix = "" if state == "inversion" else "_off"
    area = oxide["cox_f_per_m2" if state == "inversion" else "cgg_off_f_per_m2"]
    overlap = oxide[f"cov{suffix}_f_per_m"]

    # take a wide device below the fitted lengths
    width, length = 24e-6, {"nmos": 0.45e-6, "pmos": 0.4e-6}[kind]
    level = 0.0 if kind == "nmos" else tt["vdd"]
    drive = devices.polarity(kind) * (devices.INVERSION_VGS if state == "inversion" else 0.0)
    measured = devices.gate_cgg(kind, width * 1e6, length * 1e6, level + drive, level, level, level, tt)
    check_ratio(f"cgg_{kind}_{state}", measured, area * width * length + 2 * overlap * width, FIT_TOLERANCE)


def test_total_cgg_is_intrinsic_plus_overlaps(tt):
    bias = (3.55, 0.25, 0.25, 0.0)
    total = devices.gate_cgg("nmos", 24, 0.45, *bias, tt)
    parts = devices.gate_cgg_parts("nmos", 24, 0.45, *bias, tt)
    print(f"intrinsic {parts['intrinsic_f'] * 1e15:.3f} fF, overlaps {parts['overlap_f'] * 1e15:.3f} fF")
    check_ratio("cgg_total", total, parts["intrinsic_f"] + parts["overlap_f"], PARTS_TOLERANCE)


def test_cgg_curve_matches_single_points(tt):
    curve = devices.gate_cgg_curve("nmos", 8, 0.6, 0.25, [0.25, 1.0, 3.55], tt)
    print(f"cgg curve: {', '.join(f'{value * 1e15:.3f}' for value in curve)} fF")
    single = devices.gate_cgg("nmos", 8, 0.6, 3.55, 0.25, 0.25, 0.0, tt)
    check_ratio("cgg_curve_end", curve[-1], single, 1e-4)
    assert curve[-1] > 1.5 * curve[0], "cgg does not rise from VGS = 0 into inversion"


# Threshold

@pytest.mark.parametrize("kind, width, length", [("nmos", 8, 0.6), ("nmos", 24, 0.45), ("pmos", 8, 0.5)])
@pytest.mark.parametrize("corner_name", ["tt", "ss_cold"])
def test_threshold_methods_agree(kind, width, length, corner_name):
    corner = hand.corner_named(corner_name, devices.TRACK_HOLD_LIMITS)
    biases = [0.0, 1.65, 3.05]
    extrapolated = devices.threshold(kind, width, length, biases, corner)
    constant = devices.threshold_constant_current(kind, width, length, biases, corner)
    for bias, first, second in zip(biases, extrapolated, constant):
        print(f"{kind} {width}/{length} VSB {bias} V: maximum slope {first:.4f} V, constant current {second:.4f} V")
        assert abs(first - second) <= THRESHOLD_AGREEMENT_V, \
            f"the two thresholds differ by {first - second:+.3f} V, past {THRESHOLD_AGREEMENT_V} V"


@pytest.mark.parametrize("kind, length", [("nmos", 0.6), ("pmos", 0.5)])
def test_threshold_rises_with_source_bulk_bias(kind, length, tt):
    biases = [0.0, 0.25, 0.95, 1.65, 2.35, 3.05]
    magnitude = devices.polarity(kind) * devices.threshold(kind, 8, length, biases, tt)
    print(f"{kind} |Vth|: {', '.join(f'{value:.4f}' for value in magnitude)} V")
    assert np.all(magnitude > 0), "a threshold has the wrong sign"
    assert np.all(np.diff(magnitude) > 0.02), "the threshold does not rise with the source-bulk bias"


# On-resistance

def test_ron_against_square_law(tt):
    points = [(3.3, 0.25), (2.7, 3.05)]
    sizes = [(8, 0.6), (24, 0.45)]
    cox = devices.oxide_and_overlap("nmos", tt)["cox_f_per_m2"]

    # fit beta per square at the first point of the first size
    measured = {size: devices.on_resistance("nmos", *size, *zip(*points), tt) for size in sizes}
    thresholds = {size: devices.threshold("nmos", *size, [vin for _, vin in points], tt) for size in sizes}
    (width, length), (vgs, _) = sizes[0], points[0]
    square = 1 / (measured[sizes[0]][0] * (vgs - thresholds[sizes[0]][0])) * length / width
    print(f"beta per square {square * 1e6:.2f} uA/V2, mobility {square / cox * 1e4:.0f} cm2/Vs at Cox "
          f"{cox * 1e3:.3f} fF/um2")

    # predict every other point from it
    for width, length in sizes:
        for index, (vgs, vin) in enumerate(points):
            expected = 1 / (square * width / length * (vgs - thresholds[(width, length)][index]))
            check_ratio(f"ron_{width}_{length}_vgs{vgs}_vin{vin}", measured[(width, length)][index], expected,
                        SQUARE_LAW_TOLERANCE)


def test_ron_against_small_step(tt):
    vgs, vin, step = 3.3, 0.25, 0.01
    body = [f"Vs s 0 {vin}", f"Vd d 0 {vin + step}", f"Vg g 0 {vin + vgs}", "Vb b 0 0",
            devices.instance("nmos", "m", "d g s b", 24, 0.45)]
    table = devices.simulate(devices.deck("Drain step", tt, body, ["op"], ["i(Vd)"]), 2, 1)
    check_ratio("ron_small_step", devices.on_resistance("nmos", 24, 0.45, vgs, vin, tt), step / -table[0, 1],
                SMALL_STEP_TOLERANCE)


# Junctions

@pytest.mark.parametrize("kind", devices.KINDS)
@pytest.mark.parametrize("bias", [0.0, 3.3])
def test_junction_against_card(kind, bias, tt):
    parts = devices.junction(kind, tt, bias)
    area = card_value(kind, "cjorbot", tt) * junction_factor(bias, card_value(kind, "vbirbot", tt),
                                                              card_value(kind, "pbot", tt))
    perimeter = card_value(kind, "cjorsti", tt) * junction_factor(bias, card_value(kind, "vbirsti", tt),
                                                                   card_value(kind, "psti", tt))
    check_ratio(f"cj_area_{kind}_{bias}v", parts["area_f_per_m2"], area, JUNCTION_TOLERANCE)
    check_ratio(f"cj_perimeter_{kind}_{bias}v", parts["perimeter_f_per_m"], perimeter, JUNCTION_TOLERANCE)


def test_gate_side_against_operating_point(tt):
    gate_side = devices.junction("nmos", tt, 0.0)["gate_side_f_per_m"]

    # read the bare device's overlap and junction from the model
    model = "@n.xm.nsg13_hv_nmos"
    body = ["Vlevel level 0 0", "Vd d 0 0", devices.instance("nmos", "m", "d level level 0", devices.FIT_WIDTH_UM, 0.6,
                                                             f" {devices.JUNCTION_SOURCE} ad=0p pd=0u")]
    analysis = ["op", f"let overlap = {model}[cgdol]", f"let junction = {model}[cjd]"]
    table = devices.simulate(devices.deck("Bare drain", tt, body, analysis, ["overlap", "junction"]), 3, 1)
    check_ratio("gate_side", gate_side * devices.FIT_WIDTH_UM * 1e-6, table[0, 1] + table[0, 2], PARTS_TOLERANCE)


@pytest.mark.parametrize("bias", [0.0, 3.3])
def test_nwell_against_card(bias, tt):
    well = devices.nwell_substrate(tt, bias)
    assert "diodes.lib ddnwpsub" in well["source"]
    bottom, corners = diode_card("doutcaparea_mod"), diode_card("doutcapcorner_mod")

    # the card counts area in um2 and perimeter in um, and ddnwpsub gives 14.4 um of corners
    area = bottom["cj"] * 1e12 * junction_factor(bias, bottom["vj"], bottom["mj"])
    perimeter = bottom["cjsw"] * 1e6 * junction_factor(bias, bottom["php"], bottom["mjsw"])
    corner = corners["cjsw"] * 14.4 * junction_factor(bias, corners["php"], corners["mjsw"])
    check_ratio(f"nwell_area_{bias}v", well["area_f_per_m2"], area, NWELL_TOLERANCE)
    check_ratio(f"nwell_perimeter_{bias}v", well["perimeter_f_per_m"], perimeter, NWELL_TOLERANCE)
    check_ratio(f"nwell_corners_{bias}v", well["corner_f"], corner, NWELL_TOLERANCE)


# Leakage

def test_leakage_sign_and_order(ff_hot, ss_cold):
    hot = devices.leakage_per_um("nmos", 0.45, ff_hot)
    cold = devices.leakage_per_um("nmos", 0.45, ss_cold)
    print(f"nmos off current: ff_hot {hot * 1e12:.4g} pA/um, ss_cold {cold * 1e12:.4g} pA/um")
    assert hot > 0 and cold > 0
    assert hot > 100 * cold, "ff at 85 C does not leak far more than ss at -40 C"
    assert devices.leakage_per_um("pmos", 0.5, ff_hot) > 0


def test_leakage_against_gate_sweep(ff_hot):
    # sweep the gate of a wider device through 0 V and read the current there
    width = 20.0
    body = ["Vg g 0 0", f"Vd d 0 {ff_hot['vdd']}", devices.instance("nmos", "m", "d g 0 0", width, 0.45)]
    table = devices.simulate(devices.deck("Gate sweep", ff_hot, body, ["dc Vg -0.1 0.1 0.05"], ["i(Vd)"]), 2, 5)
    per_um = -np.interp(0.0, table[:, 0], table[:, 1]) / width
    check_ratio("leakage_gate_sweep", devices.leakage_per_um("nmos", 0.45, ff_hot), per_um, LEAKAGE_TOLERANCE)


def test_leakage_wrong_direction_fails(monkeypatch, tt):
    monkeypatch.setattr(devices, "simulate", lambda text, columns, rows=None: np.array([[0.0, 1e-12]]))
    with pytest.raises(HandError, match="flows the wrong way"):
        devices.leakage_per_um("nmos", 0.6, tt)


# Review figures at tt, leakage at ff_hot

@pytest.mark.parametrize("figure, expected", [
    ("cgg_intrinsic_nmos_w24_l0p45_ff", 41.0),
    ("ron_nmos_w24_l0p45_vgs3p3_vin0p25_ohm", 60.0),
    ("ron_nmos_w24_l0p45_vgs2p7_vin3p05_ohm", 84.0),
    ("vth_nmos_w24_l0p45_vsb0p25_v", 0.70),
    ("vth_nmos_w24_l0p45_vsb3p05_v", 1.09),
])
def test_review_figures(figure, expected, tt_figures):
    check_ratio(figure, tt_figures[figure], expected, REVIEW_TOLERANCE)


def test_review_leakage(ff_hot):
    check_ratio("leakage_nmos_l0p45", devices.leakage_per_um("nmos", 0.45, ff_hot) * 1e12, 16.5, REVIEW_TOLERANCE)


def test_figures_are_finite(tt_figures):
    assert tt_figures and all(math.isfinite(value) for value in tt_figures.values())


# Picking the worst corner

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_largest_in_both_orders(order):
    values = {"a": {"leakage": 1.0}, "b": {"leakage": 2.0}}
    by_corner = {name: values[name] for name in order}
    assert devices.largest(by_corner, "leakage") == ("b", 2.0)


def test_largest_needs_every_corner():
    with pytest.raises(HandError, match="missing at b"):
        devices.largest({"a": {"leakage": 1.0}, "b": {}}, "leakage")
    with pytest.raises(HandError, match="no corners"):
        devices.largest({}, "leakage")


# Threshold extraction at its edges

def ramp(peak_index, points=40):
    """A transfer curve whose slope is greatest at one index."""
    gate = np.linspace(0, 1, points)
    width = 3 * (gate[1] - gate[0])
    return gate, np.array([1 + math.erf((value - gate[peak_index]) / width) for value in gate])


@pytest.mark.parametrize("peak", [2, 37])
def test_slope_peak_just_inside_passes(peak):
    gate, current = ramp(peak)
    assert math.isfinite(devices.extrapolated_threshold(gate, current))


@pytest.mark.parametrize("peak", [1, 38])
def test_slope_peak_at_sweep_end_fails(peak):
    gate, current = ramp(peak)
    with pytest.raises(HandError, match="peaks at the end"):
        devices.extrapolated_threshold(gate, current)


@pytest.mark.parametrize("steeper", [0, 1])
def test_slope_peak_picks_the_steeper_step(steeper):
    # two erf steps half a volt apart, the steeper one first or second
    gate = np.linspace(0, 1, 101)
    centers, heights = (0.25, 0.75), [1.0, 1.0]
    heights[steeper] = 3.0
    current = sum(height * (1 + np.array([math.erf((value - center) / 0.05) for value in gate]))
                  for center, height in zip(centers, heights))
    found = devices.extrapolated_threshold(gate, current, vds=0.0)
    print(f"steeper step at {centers[steeper]} V: threshold {found:.3f} V")
    assert centers[steeper] - 0.25 < found < centers[steeper]


def test_crossing_edges():
    gate = np.array([0.0, 0.1, 0.2, 0.3])
    current = np.array([1e-9, 1e-8, 1e-7, 1e-6])
    assert devices.crossing_voltage(gate, current, 2e-9) == pytest.approx(0.1 / 9)
    with pytest.raises(HandError, match="already"):
        devices.crossing_voltage(gate, current, 1e-9)
    with pytest.raises(HandError, match="never reaches"):
        devices.crossing_voltage(gate, current, 1.01e-6)


# Broken inputs

def test_two_device_table_reads():
    capacitances = devices.ac_capacitances(devices.read_table(CASES / "devices_ac_two.txt", 5, 1), 2)
    assert capacitances == pytest.approx([4.07876822e-07 / (2 * math.pi * 1e6), 9.29628250e-08 / (2 * math.pi * 1e6)])


def test_missing_output(tmp_path):
    with pytest.raises(HandError, match="wrote no output"):
        devices.read_table(tmp_path / devices.OUTPUT, 5)


@pytest.mark.parametrize("case, columns, rows, message", [
    ("devices_no_header.txt", 5, 1, "expected a header"),
    ("devices_short_header.txt", 5, 1, "header has 4 columns"),
    ("devices_short_row.txt", 5, 1, "line 2 has 4 columns"),
    ("devices_garbled_row.txt", 5, 1, "line 2 is not all numbers"),
    ("devices_nan_row.txt", 5, 1, "line 2 is not all numbers"),
    ("devices_no_rows.txt", 5, 1, "0 data lines"),
    ("devices_short_sweep.txt", 2, 17, "3 data lines, expected 17"),
])
def test_garbled_output(case, columns, rows, message):
    with pytest.raises(HandError, match=message):
        devices.read_table(CASES / case, columns, rows)


def test_empty_output(tmp_path):
    path = tmp_path / devices.OUTPUT
    path.write_text("\n")
    with pytest.raises(HandError, match="expected a header"):
        devices.read_table(path, 5)


def test_wrong_frequency_and_shape():
    table = devices.read_table(CASES / "devices_wrong_frequency.txt", 5, 1)
    with pytest.raises(HandError, match="at 1000 Hz"):
        devices.ac_capacitances(table, 2)
    with pytest.raises(HandError, match="expected 1 by 7"):
        devices.ac_capacitances(table, 3)


def test_ngspice_error_is_reported(tmp_path, tt):
    text = devices.deck("Broken deck", tt, ["Xm d g 0 0 no_such_device w=1u l=1u"], ["op"], ["i(Vd)"])
    with pytest.raises(HandError, match="ngspice failed on 'Broken deck'"):
        devices.launch(text, tmp_path)


def test_missing_vector_is_reported(tt):
    text = devices.deck("Missing vector", tt, ["Vd d 0 1", "Rload d 0 1k"], ["op"], ["i(Vnothing)"])
    with pytest.raises(HandError, match="ngspice failed on 'Missing vector'.*Vnothing"):
        devices.simulate(text, 2, 1)


def test_missing_kit(monkeypatch, tmp_path, tt):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(HandError, match="kit file missing"):
        devices.leakage_per_um("nmos", 0.6, tt)


def test_unknown_kind(tt):
    with pytest.raises(HandError, match="unknown device kind 'nfet'"):
        devices.gate_cgg("nfet", 8, 0.6, 3.3, 0, 0, 0, tt)


@pytest.mark.parametrize("corner, message", [
    ({"name": "broken", "temp": 27, "vdd": 3.3}, "has no 'process'"),
    ({"name": "broken", "process": "tt", "vdd": 3.3}, "has no 'temp'"),
    ({"name": "broken", "process": "nokit", "temp": 27, "vdd": 3.3}, "process 'nokit'"),
])
def test_bad_corner(corner, message):
    with pytest.raises(HandError, match=message):
        devices.threshold("nmos", 8, 0.6, [0.0], corner)


# Command

def test_command_prints_figures():
    result = subprocess.run([sys.executable, "analysis/devices.py", "--corner", "tt"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    print(result.stderr)
    assert result.returncode == 0, result.stderr
    lines = dict(re.findall(rf"^(\w+) = ({hand.NUMBER})$", result.stdout, re.M))
    assert float(lines["leakage_nmos_l0p45_3p3v_pa_per_um"]) > 0
    assert "cox_pmos_ff_per_um2" in lines and "cj_area_nwell_3p3v_ff_per_um2" in lines


def test_command_rejects_unknown_corner():
    result = subprocess.run([sys.executable, "analysis/devices.py", "--corner", "nokit"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no corner named 'nokit'" in result.stderr
