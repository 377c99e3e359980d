# Stress bench runner

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "benches" / "track_hold"))

import primitive_hand as hand  # noqa: E402
import run_stress  # noqa: E402

SCRIPT = ROOT / "benches" / "track_hold" / "run_stress.py"
PROBE = CASES / "run_stress_probe.sp"
CELLS = CASES / "run_stress_probe_cells.spice"


def sign_off_folder(tmp_path):
    """A run folder with the header and the models' start-up file, as sign-off would set them."""
    init = tmp_path / "init"
    init.mkdir()
    shutil.copy(hand.models_dir().parent / ".spiceinit", init / ".spiceinit")
    header = tmp_path / "header.spice"
    models = hand.models_dir()
    header.write_text(f"* tt\n.lib {models}/cornerMOShv.lib mos_tt\n.lib {models}/cornerRES.lib res_typ\n"
                      f".lib {models}/cornerCAP.lib cap_typ\n.temp 27\n")
    folder = tmp_path / "run"
    folder.mkdir()
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(CELLS),
                       SIGNOFF_DIR=str(folder), SPICE_USERINIT_DIR=str(init), PDK=hand.KIT)
    return folder, environment


def run_script(environment, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), "--deck", str(PROBE), *options],
                            capture_output=True, text=True, env=environment)
    print(result.stdout)
    print(result.stderr)
    return result


# Deck writing

def test_save_lines_replace_save_all():
    deck = run_stress.write_deck(PROBE.read_text(), "h.spice", "c.spice", [f"n{index}" for index in range(10)])
    lines = deck.splitlines()
    print("\n".join(lines[:4]))
    assert lines[1:3] == [".include h.spice", ".include c.spice"]
    saves = [line for line in lines if line.startswith("save")]
    assert saves == ["save " + " ".join(f"v(n{index})" for index in range(8)), "save v(n8) v(n9)"]
    assert "save all" not in deck


@pytest.mark.parametrize("text, message", [
    (PROBE.read_text().replace("save all\n", ""), "exactly one 'save all' line"),
    (PROBE.read_text().replace("save all\n", "save all\nsave all\n"), "'save all' line in its control block, found 2"),
])
def test_deck_without_one_save_line_refused(text, message):
    with pytest.raises(run_stress.RunError, match=message):
        run_stress.write_deck(text, "h.spice", "c.spice", ["n1"])


def test_no_nodes_refused():
    with pytest.raises(run_stress.RunError, match="no device nodes"):
        run_stress.write_deck(PROBE.read_text(), "h.spice", "c.spice", [])


def test_deck_figures_read():
    log = "Note: a note\nvg_peak_v           =  3.700000e+00 at=  2.000000e-10\n# vg_peak_v at x\nNo. of Data Rows : 5\n"
    assert run_stress.deck_figures(log) == ["vg_peak_v           =  3.700000e+00 at=  2.000000e-10"]


# Command line

def test_without_sign_off_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run_script(environment)
    assert result.returncode != 0 and "SIGNOFF_HEADER is not set" in result.stderr


def test_missing_header_fails(tmp_path):
    folder, environment = sign_off_folder(tmp_path)
    environment["SIGNOFF_HEADER"] = str(tmp_path / "absent.spice")
    result = run_script(environment)
    assert result.returncode != 0 and "SIGNOFF_HEADER missing or unreadable" in result.stderr


def test_ngspice_error_fails(tmp_path):
    folder, environment = sign_off_folder(tmp_path)
    broken = tmp_path / "broken.sp"
    broken.write_text(PROBE.read_text().replace("xdut vdd g b probe", "xdut vdd g b probe\nxbad vdd g b nokit_cell"))
    result = subprocess.run([sys.executable, str(SCRIPT), "--deck", str(broken)], capture_output=True, text=True,
                            env=environment)
    print(result.stderr)
    assert result.returncode != 0 and result.stdout == ""


def test_probe_on_the_kit(tmp_path):
    folder, environment = sign_off_folder(tmp_path)
    result = run_script(environment, "--split", "300e-12")
    assert result.returncode == 0
    values = {}
    for line in result.stdout.splitlines():
        if not line.startswith("#"):
            name, _, value = line.partition("=")
            values[name.strip()] = float(value.split()[0])

    # the gate ramp peaks at 3.7 V before the split and falls to 0 V after it; the deck's own
    # measure of the gate agrees with the script's gate-to-source figure
    print(f"deck vg_peak_v {values['vg_peak_v']:.4f} V, script vgs_max_v {values['vgs_max_v']:.4f} V")
    assert values["vgs_max_v"] == pytest.approx(3.7, abs=1e-4)
    assert values["vgs_max_v"] == pytest.approx(values["vg_peak_v"], abs=1e-4)
    assert values["step_vgs_max_v"] < values["vgs_max_v"]
    saved = [line for line in (folder / "run.sp").read_text().splitlines() if line.startswith("save")]
    assert saved == ["save v(b) v(g) v(xdut.d)"]
