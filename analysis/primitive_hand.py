# Primitive hand figures

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
KIT = "ihp-sg13g2"

SWITCHES = ["hv_switch_n2", "hv_switch_n8", "hv_switch_p2", "hv_switch_p8",
            "hv_switch_n4_rated", "hv_switch_p4_rated", "hv_switch_n2_long"]
ARRAYS = ["mim_array_2x2", "mim_array_4x4"]

# Drain sweep of the bare device, in volts
SWEEP_SPAN = 0.02
SWEEP_STEP = 0.0025

# Bounds of the proposed spec rows, as factors on the hand figures over the corners.
# Ron's margins cover contact and wiring resistance under "rc" extraction above and a
# doubled finger below. The cmim model leaves the plates' wiring, dummy-ring and substrate
# capacitance to extraction, which added 13 to 18 % at tt, so C may rise 25 % above cap_wcs;
# extraction only adds capacitance, so C stays within 3 % of cap_bcs below.
RON_MAX_FACTOR = 1.25
RON_MIN_FACTOR = 0.90
CAP_MAX_FACTOR = 1.25
CAP_MIN_FACTOR = 0.97

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class HandError(Exception):
    pass


@dataclass
class CmimModel:
    area_f_per_m2: float
    perimeter_f_per_m: float
    tc1: float
    tc2: float
    tnom: float
    source: str


# Kit paths

def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT


def models_dir():
    return kit_root() / "libs.tech" / "ngspice" / "models"


# Project inputs

def read_corners(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = limits.get("corner", [])
    if not corners:
        raise HandError(f"{path}: no [[corner]] tables")
    return corners


def corner_named(name, path=LIMITS):
    for corner in read_corners(path):
        if corner["name"] == name:
            return corner
    raise HandError(f"{path}: no corner named '{name}'")


def sweep_instance(cell):
    # tclsh reading a script from standard input goes on after an error, so catch it here
    script = (f"if {{[catch {{source {ROOT / 'primitives' / 'sweep.tcl'}\n"
              f"lassign [jabs::instance {{{cell}}}] generator parameters}} message]}} {{\n"
              "puts stderr $message; exit 1\n}\n"
              "puts $generator\n"
              "dict for {key value} $parameters {puts \"$key $value\"}\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if result.returncode != 0:
        raise HandError(f"sweep.tcl: {result.stderr.strip()}")
    lines = result.stdout.splitlines()
    parameters = dict(line.split(maxsplit=1) for line in lines[1:])
    return lines[0], parameters


# Kit model text

def evaluate_product(expression, where):
    """Evaluate a product of plain numbers, the only form the kit's corner parameters take."""
    factors = [factor.strip() for factor in expression.split("*")]
    if not factors or not all(re.fullmatch(NUMBER, factor) for factor in factors):
        raise HandError(f"{where}: cannot evaluate '{expression}' as a product of numbers")
    return math.prod(float(factor) for factor in factors)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise HandError(f"kit model file missing or unreadable: {path} ({error.strerror})") from None


def library_section(text, section, where):
    match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\b", text, re.I | re.M | re.S)
    if not match:
        raise HandError(f"{where}: no section '.LIB {section}'")
    return match.group(1)


def read_cmim(models=None, cap_corner="typ"):
    models = Path(models or models_dir())
    corner_path = models / "cornerCAP.lib"
    model_path = models / "capacitors_mod.lib"
    corner_text = read_text(corner_path)
    model_text = read_text(model_path)

    # read the area coefficient of the corner
    section = library_section(corner_text, f"cap_{cap_corner}", corner_path)
    match = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", section, re.I | re.M)
    if not match:
        raise HandError(f"{corner_path}: no cap_carea in section cap_{cap_corner}")
    carea = evaluate_product(match.group(1), f"{corner_path} cap_{cap_corner}")

    # read the core model's coefficients
    match = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", model_text, re.I | re.M)
    if not match:
        raise HandError(f"{model_path}: no '.model cmim_core C (...)' line")
    fields = dict((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", match.group(1)))
    for key in ("cj", "cjsw", "tc1", "tc2", "tnom"):
        if key not in fields:
            raise HandError(f"{model_path}: cmim_core has no {key.upper()}")
    if fields["cj"].lower() != "cap_carea":
        raise HandError(f"{model_path}: cmim_core CJ is '{fields['cj']}', not the corner's cap_carea")
    numbers = {}
    for key in ("cjsw", "tc1", "tc2", "tnom"):
        if not re.fullmatch(NUMBER, fields[key]):
            raise HandError(f"{model_path}: cmim_core {key.upper()} '{fields[key]}' is not a number")
        numbers[key] = float(fields[key])

    # read the length unit that cap_cmim divides w and l by
    match = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends", model_text, re.I | re.M | re.S)
    if not match:
        raise HandError(f"{model_path}: no subcircuit cap_cmim")
    scale = re.search(rf"^\.param\s+sf\s*=\s*({NUMBER})\s*$", match.group(1), re.I | re.M)
    if not scale:
        raise HandError(f"{model_path}: cap_cmim has no numeric sf parameter")
    unit = float(scale.group(1))

    return CmimModel(
        area_f_per_m2=carea / unit**2,
        perimeter_f_per_m=numbers["cjsw"] / unit,
        tc1=numbers["tc1"],
        tc2=numbers["tc2"],
        tnom=numbers["tnom"],
        source=f"{corner_path.name} cap_{cap_corner} cap_carea, {model_path.name} cmim_core CJSW TC1 TC2 TNOM, cap_cmim sf",
    )


# Capacitance

def cmim_capacitance(model, width_m, length_m, temp):
    """ngspice's semiconductor capacitor: CJ on the area and CJSW on the whole perimeter."""
    plain = model.area_f_per_m2 * width_m * length_m + model.perimeter_f_per_m * 2 * (width_m + length_m)
    delta = temp - model.tnom
    return plain * (1 + model.tc1 * delta + model.tc2 * delta**2)


def array_groups(cell):
    generator, parameters = sweep_instance(cell)
    if generator != "mim_array":
        raise HandError(f"{cell} is a {generator}, not a mim_array")
    units = int(parameters["rows"]) * int(parameters["columns"])
    groups = int(parameters.get("groups", 1))
    if units % groups:
        raise HandError(f"{cell}: {units} units do not split evenly into {groups} groups")
    return float(parameters["unit"]) * 1e-6, units // groups, groups


def group_capacitance_ff(cell, corner, models=None):
    side, units, _ = array_groups(cell)
    model = read_cmim(models, corner.get("cap", "typ"))
    return units * cmim_capacitance(model, side, side, corner["temp"]) * 1e15


# On-resistance

def bare_device_deck(kind, width_um, length_um, corner, output):
    device = f"sg13_hv_{kind}"
    if kind == "nmos":
        bias = "Vgate gate 0 {vdd}\nVsource source 0 0\n"
    elif kind == "pmos":
        bias = "Vgate gate 0 0\nVsource source 0 {vdd}\n"
    else:
        raise HandError(f"unknown device kind '{kind}'")
    return (
        f"Bare {device} drain sweep at VGS = vdd\n"
        f".lib cornerMOShv.lib mos_{corner['process']}\n"
        f".temp {corner['temp']}\n"
        f".param vdd = {corner['vdd']}\n"
        f"{bias}"
        "Vdrain drain source 0\n"
        f"Xdevice drain gate source source {device} w={width_um}u l={length_um}u ng=1 m=1\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_vecnames\n"
        "set wr_singlescale\n"
        f"dc Vdrain {-SWEEP_SPAN} {SWEEP_SPAN} {SWEEP_STEP}\n"
        f"wrdata {output} -i(Vdrain)\n"
        ".endc\n"
        ".end\n"
    )


def run_batch(deck, workdir, timeout=300, deck_name="deck.sp", log_name="ngspice.log", kit_init=True):
    """Run a deck in batch mode and return its log; fail on any error.

    With kit_init the kit's .spiceinit is copied beside the deck; a sign-off run folder leaves it
    out, because sign-off points ngspice at a start-up file of its own. timeout=None sets no
    bound, for a sign-off bench, whose time sign-off bounds itself."""
    workdir = Path(workdir)
    if kit_init:
        spiceinit = models_dir().parent / ".spiceinit"
        if not spiceinit.is_file():
            raise HandError(f"kit file missing: {spiceinit}")
        shutil.copy(spiceinit, workdir / ".spiceinit")
    (workdir / deck_name).write_text(deck)

    # Force PDK for the kit's .spiceinit, which loads its OSDI models through $PDK_ROOT/$PDK
    # and so fails on this machine's default of sky130A.
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root().parent))
    title = deck.splitlines()[0] if deck.strip() else "an empty deck"
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=workdir, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise HandError(f"ngspice ran past {timeout} s on '{title}'") from None
    except FileNotFoundError:
        raise HandError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (workdir / log_name).write_text(log)

    # keep the indented line that ngspice writes under an error, which names the culprit
    lines = log.splitlines() + [""]
    errors = []
    for line, following in zip(lines, lines[1:]):
        if re.match(r"\s*error", line, re.I) or re.search(r"timestep too small", line, re.I):
            errors.append(f"{line.strip()} {following.strip()}" if following.startswith(" ") else line.strip())
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit {result.returncode}"
        raise HandError(f"ngspice failed on '{title}' in {workdir}: {detail}")
    return log


def run_ngspice(deck, workdir, output):
    run_batch(deck, workdir)
    return read_sweep(Path(workdir) / output)


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise HandError(f"ngspice wrote no sweep output: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != 2 or re.fullmatch(NUMBER, lines[0][0]):
        raise HandError(f"{path}: expected a header of two vector names, found {lines[:1]}")
    rows = lines[1:]
    for number, row in enumerate(rows, start=2):
        if len(row) != 2 or not all(re.fullmatch(NUMBER, value) for value in row):
            raise HandError(f"{path}: line {number} is not two numbers: {' '.join(row)}")
    if len(rows) < 5:
        raise HandError(f"{path}: only {len(rows)} sweep points")
    data = np.array(rows, dtype=float)
    voltage, current = data[:, 0], data[:, 1]
    if not (voltage.min() < 0 < voltage.max()):
        raise HandError(f"{path}: the sweep does not straddle 0 V")
    return voltage, current


def slope_at_origin(voltage, current):
    """Fit a cubic so that the curvature of the triode region stays out of the linear term."""
    coefficients = np.polynomial.polynomial.polyfit(voltage, current, 3)
    slope = coefficients[1]
    if not slope > 0:
        raise HandError(f"the drain current does not rise with the drain voltage (slope {slope:g} S)")
    return slope


def device_ron(kind, width_um, length_um, corner):
    with tempfile.TemporaryDirectory(prefix="hand_ron_") as workdir:
        deck = bare_device_deck(kind, width_um, length_um, corner, "sweep.txt")
        voltage, current = run_ngspice(deck, workdir, "sweep.txt")
    return 1 / slope_at_origin(voltage, current)


def switch_geometry(cell):
    generator, parameters = sweep_instance(cell)
    if generator != "hv_switch":
        raise HandError(f"{cell} is a {generator}, not an hv_switch")
    return parameters["type"], float(parameters["w"]), float(parameters["l"]), int(parameters["fingers"])


def switch_ron_ohm(cell, corner):
    kind, finger_um, length_um, fingers = switch_geometry(cell)

    # simulate one finger, then scale to the total width
    ron = device_ron(kind, finger_um, length_um, corner)
    total_um = finger_um * fingers
    return ron * finger_um / total_um


# Figures and spec rows

def hand_figures(corner):
    figures = {}
    for cell in SWITCHES:
        figures[f"ron.ron_{cell}_ohm"] = switch_ron_ohm(cell, corner)
    for cell in ARRAYS:
        _, _, groups = array_groups(cell)
        capacitance = group_capacitance_ff(cell, corner)
        for group in range(1, groups + 1):
            figures[f"cap.cap_{cell}_c{group}_ff"] = capacitance
    return figures


def spec_rows(by_corner):
    rows = []
    for figure in next(iter(by_corner.values())):
        values = {corner: figures[figure] for corner, figures in by_corner.items()}
        low_corner = min(values, key=values.get)
        high_corner = max(values, key=values.get)
        bench, name = figure.split(".")
        if bench == "ron":
            unit, low_factor, high_factor = "ohm", RON_MIN_FACTOR, RON_MAX_FACTOR
        else:
            unit, low_factor, high_factor = "fF", CAP_MIN_FACTOR, CAP_MAX_FACTOR
        low = low_factor * values[low_corner]
        high = high_factor * values[high_corner]
        rows.append(
            "[[spec]]\n"
            f'name = "{name.rsplit("_", 1)[0]}"\n'
            f'figure = "{figure}"\n'
            f"min = {low:.4g}\n"
            f"max = {high:.4g}\n"
            f'unit = "{unit}"\n'
            f'about = "hand {values[low_corner]:.4g} at {low_corner} x {low_factor:g}, '
            f'{values[high_corner]:.4g} at {high_corner} x {high_factor:g}"\n'
        )
    return rows


def main():
    parser = argparse.ArgumentParser(description="Hand figures of the primitive benches from the kit's models")
    parser.add_argument("--corner", action="append", help="corner name (default: every locked corner)")
    parser.add_argument("--rows", action="store_true", help="also print the proposed [[spec]] rows")
    arguments = parser.parse_args()

    # compute the figures at each corner
    corners = [corner_named(name) for name in arguments.corner] if arguments.corner else read_corners()
    by_corner = {}
    for corner in corners:
        print(f"hand: corner {corner['name']} (mos_{corner['process']}, cap_{corner.get('cap', 'typ')}, "
              f"{corner['temp']} C)", file=sys.stderr)
        by_corner[corner["name"]] = hand_figures(corner)

    # print one line per figure, one column per corner
    names = list(by_corner)
    print("figure " + " ".join(names))
    for figure in by_corner[names[0]]:
        print(figure + " " + " ".join(f"{by_corner[name][figure]:.5g}" for name in names))

    if arguments.rows:
        print()
        print("\n".join(spec_rows(by_corner)))


if __name__ == "__main__":
    try:
        main()
    except HandError as error:
        sys.exit(f"hand: {error}")
