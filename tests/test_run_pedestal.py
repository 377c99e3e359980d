# Pedestal bench runner

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

from test_run_stress import sign_off_folder  # noqa: E402

SCRIPT = ROOT / "benches" / "track_hold" / "run_pedestal.py"
PROBE = CASES / "run_pedestal_probe.sp"
PROBE_ENDS = CASES / "run_pedestal_probe_ends.sp"
NINE = ["0p25", "0p60", "0p95", "1p30", "1p65", "2p00", "2p35", "2p70", "3p05"]


def run_script(environment, deck=PROBE, ends=PROBE_ENDS, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), "--deck", str(deck), "--ends-deck", str(ends), *options],
                            capture_output=True, text=True, env=environment)
    print(result.stdout)
    print(result.stderr)
    return result


def figures(stdout):
    return {name.strip(): float(value) for name, _, value in
            (line.partition("=") for line in stdout.splitlines() if not line.startswith("#"))}


def mismatch_sample(environment):
    header = Path(environment["SIGNOFF_HEADER"])
    header.write_text(header.read_text().replace("mos_tt\n", "mos_tt_mismatch\n"))


def variant(tmp_path, deck, old, new):
    text = deck.read_text()
    assert old in text
    changed = tmp_path / f"variant_{deck.name}"
    changed.write_text(text.replace(old, new))
    return changed


# Deck choice

@pytest.mark.parametrize("mismatch", [False, True])
def test_deck_chosen_by_the_header(tmp_path, mismatch):
    folder, environment = sign_off_folder(tmp_path)
    if mismatch:
        mismatch_sample(environment)
    result = run_script(environment)
    assert result.returncode == 0
    values = figures(result.stdout)
    if mismatch:
        assert result.stdout.startswith("# mismatch sample, reduced form: 0.25 V and 3.05 V only")
        assert sorted(values) == ["pedestal_0p25_mv", "pedestal_3p05_mv", "settle_mv", "spread_mv"]

        # 20 mV plus 1.5 mV per V at both ends
        assert values["spread_mv"] == pytest.approx(4.2, abs=1e-4)
    else:
        assert result.stdout.startswith("# every level\n")
        assert [name for name in values if name.startswith("pedestal_")] == [f"pedestal_{tag}_mv" for tag in NINE]

        # the probe's V about 1.65 V: 2 mV per V over 1.4 V each way, and 0.7 mV x 20/9 below the line
        assert values["spread_mv"] == pytest.approx(2.8, abs=1e-4)
        assert values["line_dev_mv"] == pytest.approx(0.7 * 20 / 9, abs=1e-4)
        assert values["line_dev_level_v"] == 1.65


@pytest.mark.parametrize("mismatch", [False, True])
def test_deck_of_the_other_form_fails(tmp_path, mismatch):
    # each form expects its own levels, so a deck swapped for the other fails
    folder, environment = sign_off_folder(tmp_path)
    if mismatch:
        mismatch_sample(environment)
    result = run_script(environment, deck=PROBE_ENDS, ends=PROBE)
    assert result.returncode != 0 and result.stdout == ""
    assert ("no pedestal printed for level 0p60" in result.stderr if not mismatch
            else "level 0p60 is not one of the deck's levels" in result.stderr)


# Failed, silent and garbled runs

def test_ngspice_error_fails(tmp_path):
    folder, environment = sign_off_folder(tmp_path)
    broken = variant(tmp_path, PROBE, "r0p25 l0p25 0 1k", "r0p25 l0p25 0 1k\nxbad l0p25 0 nokit_cell")
    result = run_script(environment, deck=broken)
    assert result.returncode != 0 and result.stdout == ""


def test_silent_run_fails(tmp_path):
    folder, environment = sign_off_folder(tmp_path)
    silent = tmp_path / "silent.sp"
    silent.write_text("\n".join(line for line in PROBE.read_text().splitlines() if not line.startswith("print")) + "\n")
    result = run_script(environment, deck=silent)
    assert result.returncode != 0 and result.stdout == ""
    assert "no pedestal printed for level 0p25" in result.stderr and "run.log" in result.stderr


def test_missing_level_fails(tmp_path):
    folder, environment = sign_off_folder(tmp_path)
    short = variant(tmp_path, PROBE, "print pedestal_2p00_mv", "print")
    result = run_script(environment, deck=short)
    assert result.returncode != 0 and "no pedestal printed for level 2p00" in result.stderr


def test_nan_fails(tmp_path):
    folder, environment = sign_off_folder(tmp_path)
    nan = variant(tmp_path, PROBE, "print settle_mv", "print settle_mv\necho pedestal_1p65_mv = nan")
    result = run_script(environment, deck=nan)
    assert result.returncode != 0 and "the value is nan" in result.stderr


def test_garbled_line_fails(tmp_path):
    folder, environment = sign_off_folder(tmp_path)
    garbled = variant(tmp_path, PROBE_ENDS, "print settle_mv", "print settle_mv\necho pedestal_3p05_mv 24.575")
    mismatch_sample(environment)
    result = run_script(environment, ends=garbled)
    assert result.returncode != 0 and "does not read as a figure" in result.stderr


# Settling bound

@pytest.mark.parametrize("settle, passes", [("0.0999", True), ("0.1001", False)])
def test_settle_either_side_of_the_bound(tmp_path, settle, passes):
    folder, environment = sign_off_folder(tmp_path)
    deck = variant(tmp_path, PROBE, "let settle_mv = 0.01", f"let settle_mv = {settle}")
    result = run_script(environment, deck=deck)
    assert (result.returncode == 0) is passes
    if not passes:
        assert "too short to judge" in result.stderr and result.stdout == ""


def test_without_sign_off_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_script(environment)
    assert result.returncode != 0 and "SIGNOFF_HEADER is not set" in result.stderr
