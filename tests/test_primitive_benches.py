# Primitive benches against hand figures

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))

import primitive_hand as hand  # noqa: E402
import ratio  # noqa: E402
from primitive_runs import read_bench_figures  # noqa: E402

WORK = ROOT / "build" / "test_primitive_benches"
CORNER = "tt"

# A factor of 2 or a gate on the wrong pin moves a figure far past these
RON_TOLERANCE = 0.02
CAP_TOLERANCE = 0.01

CONFIG = """include = "signoff/primitives.limits.toml"
name = "{name}"

[library]
cells = [{cells}]
layout = "build/gds/{{cell}}.gds"
schematic = "{schematic}"

[[bench]]
name = "ron"
deck = "benches/primitives/ron.sp"

[[bench]]
name = "cap"
deck = "benches/primitives/cap.sp"
"""


# Helpers

def check_agreement(name, measured, expected, tolerance):
    ratio.check_ratio(name, measured, expected, tolerance, "bench", "hand")


def write_config(name, schematic):
    cells = ", ".join(f'"{cell}"' for cell in hand.SWITCHES + hand.ARRAYS)
    path = WORK / f"{name}.toml"
    path.write_text(CONFIG.format(name=name, cells=cells, schematic=schematic))
    return path


def run_bench(config, bench):
    print(f"signoff sim {config.relative_to(ROOT)} {bench} --corner {CORNER} --schematic")
    result = subprocess.run(
        ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", CORNER, "--schematic",
         "-j", "1", "--out", str((WORK / f"{config.stem}.{bench}").relative_to(ROOT))],
        cwd=ROOT, capture_output=True, text=True, timeout=600)
    return read_bench_figures(result.stdout + result.stderr, bench, CORNER)


@pytest.fixture(scope="module")
def netlists():
    missing = [cell for cell in hand.SWITCHES + hand.ARRAYS if not (ROOT / "build" / "spice" / f"{cell}.spice").is_file()]
    if missing:
        pytest.fail(f"schematic netlists missing, run make netlists: {', '.join(missing)}")
    WORK.mkdir(parents=True, exist_ok=True)
    return write_config("test_primitive_benches", "build/spice/{cell}.spice")


@pytest.fixture(scope="module")
def corner():
    return hand.corner_named(CORNER)


@pytest.fixture(scope="module")
def ron_figures(netlists):
    return run_bench(netlists, "ron")


@pytest.fixture(scope="module")
def cap_figures(netlists):
    return run_bench(netlists, "cap")


# Bench against hand, schematic netlist at tt

@pytest.mark.parametrize("cell", hand.SWITCHES)
def test_ron_matches_hand(cell, ron_figures, corner):
    figure = f"ron_{cell}_ohm"
    assert figure in ron_figures, f"bench ron printed no {figure}: {sorted(ron_figures)}"
    check_agreement(figure, ron_figures[figure], hand.switch_ron_ohm(cell, corner), RON_TOLERANCE)


@pytest.mark.parametrize("figure", ["cap_mim_array_2x2_c1_ff", "cap_mim_array_4x4_c1_ff", "cap_mim_array_4x4_c2_ff"])
def test_cap_matches_hand(figure, cap_figures, corner):
    assert figure in cap_figures, f"bench cap printed no {figure}: {sorted(cap_figures)}"
    cell = figure.removeprefix("cap_").rsplit("_", 2)[0]
    check_agreement(figure, cap_figures[figure], hand.group_capacitance_ff(cell, corner), CAP_TOLERANCE)


def test_swapped_gate_and_drain_is_caught(netlists, corner):
    # swap d and g in the port list of one copied netlist
    fault = WORK / "swapped"
    fault.mkdir(exist_ok=True)
    for cell in hand.SWITCHES + hand.ARRAYS:
        shutil.copy(ROOT / "build" / "spice" / f"{cell}.spice", fault / f"{cell}.spice")
    path = fault / "hv_switch_n2.spice"
    text, count = re.subn(r"^(\.subckt\s+hv_switch_n2\s+)d\s+g\s", r"\1g d ", path.read_text(), flags=re.I | re.M)
    assert count == 1, "hv_switch_n2's netlist does not start its ports with d g"
    path.write_text(text)

    # Run the bench on the copies. The swapped switch draws no drain current, so the run fails
    # on its division by zero; a figure past the tolerance would catch it as well.
    config = write_config("test_primitive_benches_swapped", str(fault.relative_to(ROOT)) + "/{cell}.spice")
    with pytest.raises(AssertionError, match="failed|past") as caught:
        figures = run_bench(config, "ron")
        check_agreement("ron_hv_switch_n2_ohm", figures["ron_hv_switch_n2_ohm"],
                        hand.switch_ron_ohm("hv_switch_n2", corner), RON_TOLERANCE)
    print(f"caught: {caught.value}")


# Comparison at its edges

@pytest.mark.parametrize("tolerance", [RON_TOLERANCE, CAP_TOLERANCE], ids=["ron", "cap"])
def test_just_inside_tolerance_passes(tolerance):
    check_agreement("edge", 100 * (1 + 0.99 * tolerance), 100, tolerance)
    check_agreement("edge", 100 * (1 - 0.99 * tolerance), 100, tolerance)


PAST_TOLERANCE = {
    "above": lambda tolerance: 1 + 1.01 * tolerance,
    "below": lambda tolerance: 1 - 1.01 * tolerance,
    "double": lambda tolerance: 2.0,
    "half": lambda tolerance: 0.5,
}


@pytest.mark.parametrize("case", PAST_TOLERANCE)
@pytest.mark.parametrize("tolerance", [RON_TOLERANCE, CAP_TOLERANCE], ids=["ron", "cap"])
def test_past_tolerance_fails(tolerance, case):
    with pytest.raises(AssertionError, match="past"):
        check_agreement("edge", 100 * PAST_TOLERANCE[case](tolerance), 100, tolerance)


# Broken inputs

def test_missing_sweep_output(tmp_path):
    with pytest.raises(hand.HandError, match="wrote no sweep output"):
        hand.read_sweep(tmp_path / "sweep.txt")


@pytest.mark.parametrize("text, message", [
    ("", "expected a header"),
    ("-2.0e-02 -2.7e-05\n0 0\n", "expected a header"),
    ("v-sweep -i(vdrain)\n-2.0e-02 -2.7e-05\n-1.5e-02 ** overflow\n", "not two numbers"),
    ("v-sweep -i(vdrain)\n-2.0e-02 -2.7e-05\n0 0\n", "only 2 sweep points"),
    ("v-sweep -i(vdrain)\n" + "".join(f"{0.01 * k} {1e-5 * k}\n" for k in range(1, 7)), "does not straddle"),
], ids=["empty", "no_header", "garbled_row", "short", "one_sided"])
def test_garbled_sweep_output(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(hand.HandError, match=message):
        hand.read_sweep(path)


def test_ngspice_error_is_reported(tmp_path):
    deck = "Broken deck\nXdevice drain gate 0 0 no_such_device w=1u l=1u\n.control\nop\n.endc\n.end\n"
    with pytest.raises(hand.HandError, match="ngspice failed"):
        hand.run_ngspice(deck, tmp_path, "sweep.txt")


def test_missing_model_file(tmp_path):
    with pytest.raises(hand.HandError, match="kit model file missing.*cornerCAP.lib"):
        hand.read_cmim(tmp_path)


@pytest.mark.parametrize("file, old, new, message", [
    ("capacitors_mod.lib", "CJSW=40E-18", "CJSW=", "no CJSW"),
    ("capacitors_mod.lib", "CJSW=40E-18", "CJSW=4O-18", "not a number"),
    ("capacitors_mod.lib", ".model cmim_core", ".model cmim_kern", "no '.model cmim_core"),
    ("capacitors_mod.lib", ".param sf=1E-6", ".param sf=one", "no numeric sf"),
    ("cornerCAP.lib", ".param cap_carea = 1.5E-15", ".param cap_carea = 1.5E-15*x", "cannot evaluate"),
    ("cornerCAP.lib", ".LIB cap_typ\n", ".LIB cap_typical\n", "no section"),
], ids=["empty_cjsw", "letter_o", "renamed_model", "sf", "expression", "section"])
def test_garbled_model_file(tmp_path, file, old, new, message):
    for name in ("cornerCAP.lib", "capacitors_mod.lib"):
        shutil.copy(hand.models_dir() / name, tmp_path / name)
    path = tmp_path / file
    text = path.read_text()
    assert old in text, f"the kit's {file} no longer holds '{old}'"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(hand.HandError, match=message):
        hand.read_cmim(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "cap tt: ngspice: Error: indexing a scalar (frequency); see run.log\n",
    "cap tt: nothing here\n",
], ids=["silent", "ngspice_error", "no_figures"])
def test_garbled_bench_output(text):
    with pytest.raises(AssertionError, match="cap at tt"):
        read_bench_figures(text, "cap", "tt")


# Kit coefficients

def test_cmim_corners_from_kit():
    typical = hand.read_cmim(cap_corner="typ")
    print(f"cap_cmim: {typical.area_f_per_m2 * 1e3:g} fF/um2, {typical.perimeter_f_per_m * 1e9:g} fF/mm "
          f"from {typical.source}")
    assert 1e-3 < typical.area_f_per_m2 < 3e-3
    for name, factor in (("bcs", 0.9), ("wcs", 1.1)):
        model = hand.read_cmim(cap_corner=name)
        assert model.area_f_per_m2 == pytest.approx(factor * typical.area_f_per_m2)


def test_unknown_sweep_cell_refused():
    # tclsh on standard input goes on after an error, so the reader must stop itself
    with pytest.raises(hand.HandError, match="no instance named 'nocell'"):
        hand.sweep_instance("nocell")
