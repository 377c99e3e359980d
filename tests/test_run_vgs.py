# Gate drive bench runner and the shared deck runner

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import deck_runner  # noqa: E402
from test_run_stress import sign_off_folder  # noqa: E402

SCRIPT = ROOT / "benches" / "track_hold" / "run_vgs.py"
PROBE = CASES / "run_vgs_probe.sp"
PROBE_WORST = CASES / "run_vgs_probe_worst.sp"


@pytest.mark.parametrize("header, sample", [
    (".lib /kit/cornerMOShv.lib mos_tt_mismatch\n.temp 27\n", True),
    (".lib /kit/cornerMOShv.lib mos_tt\n.temp 27\n", False),
    ("* mos_tt_mismatch named in a comment only\n.lib /kit/cornerMOShv.lib mos_tt\n", False),
])
def test_mismatch_header_told_apart(header, sample):
    assert deck_runner.is_mismatch(header) is sample


def test_deck_without_title_refused():
    with pytest.raises(deck_runner.RunError, match="no title line"):
        deck_runner.with_includes("", "h.spice", "c.spice")


def run_script(environment, deck=PROBE, worst=PROBE_WORST):
    result = subprocess.run([sys.executable, str(SCRIPT), "--deck", str(deck), "--worst-deck", str(worst)],
                            capture_output=True, text=True, env=environment)
    print(result.stdout)
    print(result.stderr)
    return result


@pytest.mark.parametrize("mismatch, level", [(False, "every level"), (True, "worst level only")])
def test_deck_chosen_by_the_header(tmp_path, mismatch, level):
    folder, environment = sign_off_folder(tmp_path)
    header = Path(environment["SIGNOFF_HEADER"])
    if mismatch:
        header.write_text(header.read_text().replace("mos_tt\n", "mos_tt_mismatch\n"))
    result = run_script(environment)
    assert result.returncode == 0
    assert result.stdout.startswith(f"# {'mismatch sample, ' if mismatch else ''}{level}")

    # the probe decks print their own level count, so the chosen one shows
    assert f"levels = {1 if mismatch else 2}" in result.stdout.replace("levels              =  ", "levels = ")


def test_deck_without_vgs_min_fails(tmp_path):
    folder, environment = sign_off_folder(tmp_path)
    quiet = tmp_path / "quiet.sp"
    quiet.write_text(PROBE.read_text().replace("print levels vgs_min_v", "print levels"))
    result = run_script(environment, deck=quiet)
    assert result.returncode != 0 and "printed no vgs_min_v" in result.stderr


def test_without_sign_off_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_script(environment)
    assert result.returncode != 0 and "SIGNOFF_HEADER is not set" in result.stderr
