# Enable time post script

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import enable  # noqa: E402
from test_stress import write_raw  # noqa: E402

VDD = 3.3
STEP = 0.1e-9
STOP = 350e-9
EDGES = (100e-9, 200e-9, 300e-9)
S_DELAY = 6e-9


def waves(en_at, held, tag="c"):
    """Clock, enable, s and a held vout for one copy; held gives the value after each edge."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    clock = np.where((time % 100e-9) < 50e-9, VDD, 0.0)
    en = np.where(time >= en_at, VDD, 0.0)
    s = np.full_like(time, VDD)
    vout = np.full_like(time, 1.65)
    for edge, value in zip(EDGES, held):
        s = np.where((time >= edge) & (time < edge + S_DELAY), 0.0, s)
        vout = np.where(time >= edge + 10e-9, value, vout)
    return time, {"clk": clock, f"en_{tag}": en, f"xdut_{tag}.s": s, f"vout_{tag}": vout}


def record(tmp_path, *copies):
    """A raw file of several copies on the same clock; each copy is (tag, en_at, held)."""
    merged = {}
    for tag, en_at, held in copies:
        time, nodes = waves(en_at, held, tag)
        merged.update(nodes)
    return write_raw(tmp_path / "enable.raw", list(time), {name: list(wave) for name, wave in merged.items()})


def figures(lines):
    print("\n".join(lines))
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines if not line.startswith("#"))}


def test_valid_at_the_first_edge_by_hand(tmp_path):
    raw = record(tmp_path, ("c", 35e-9, [0.25, 0.25, 0.25]))
    values = figures(enable.run(raw, ["c"]))

    # the first hold edge after en (35 ns) is the clock rise at 100 ns, and it ends when s rises
    # again 6 ns later, half way through the 0.1 ns step
    hand = (100e-9 + S_DELAY + STEP / 2 - 35e-9) * 1e9
    print(f"hand: {hand:.4f} ns")
    assert values["t_valid_c_ns"] == pytest.approx(hand, abs=0.06)
    assert values["t_valid_ns"] == values["t_valid_c_ns"]


@pytest.mark.parametrize("offset, first_edge", [(0.9e-3, True), (1.1e-3, False)])
def test_one_millivolt_either_side(tmp_path, offset, first_edge):
    raw = record(tmp_path, ("c", 35e-9, [0.25 + offset, 0.25, 0.25]))
    values = figures(enable.run(raw, ["c"]))
    expected = (100e-9 if first_edge else 200e-9) + S_DELAY - 35e-9
    assert values["t_valid_c_ns"] == pytest.approx(expected * 1e9, abs=0.1)


@pytest.mark.parametrize("late", ["a", "b"])
def test_worst_copy_in_both_orders(tmp_path, late):
    held_late, held_early = [3.3, 3.05, 3.05], [3.05, 3.05, 3.05]
    raw = record(tmp_path, ("a", 20e-9, held_late if late == "a" else held_early),
                 ("b", 20e-9, held_late if late == "b" else held_early))
    lines = enable.run(raw, ["a", "b"])
    values = figures(lines)
    assert values["t_valid_ns"] == pytest.approx((200e-9 + S_DELAY - 20e-9) * 1e9, abs=0.1)
    assert f"# t_valid_ns at copy {late}" in lines


def test_run_too_short_to_judge(tmp_path):
    raw = record(tmp_path, ("c", 35e-9, [0.25, 0.26, 0.27]))
    with pytest.raises(enable.EnableError, match="too short to judge"):
        enable.run(raw, ["c"])


def test_missing_node(tmp_path):
    raw = record(tmp_path, ("c", 35e-9, [0.25, 0.25, 0.25]))
    with pytest.raises(enable.EnableError, match="node 'en_d' \\(en\\) is not in the raw data"):
        enable.run(raw, ["c", "d"])


def test_enable_never_rises(tmp_path):
    raw = record(tmp_path, ("c", 400e-9, [0.25, 0.25, 0.25]))
    with pytest.raises(enable.EnableError, match="en never rises"):
        enable.run(raw, ["c"])


def test_s_stuck_low(tmp_path):
    time, nodes = waves(35e-9, [0.25, 0.25, 0.25])
    nodes["xdut_c.s"] = np.where(time >= 100e-9, 0.0, VDD)
    raw = write_raw(tmp_path / "enable.raw", list(time), {name: list(wave) for name, wave in nodes.items()})
    with pytest.raises(enable.EnableError, match="s does not rise again"):
        enable.run(raw, ["c"])


def test_no_copy():
    with pytest.raises(enable.EnableError, match="no copy given"):
        enable.run(CASES / "stress_step_10ps_raw.txt", [])


def test_command_line(tmp_path):
    raw = record(tmp_path, ("c", 35e-9, [0.25, 0.25, 0.25]))
    script = [sys.executable, str(ROOT / "benches" / "enable.py")]
    good = subprocess.run(script + ["--raw", str(raw), "--copy", "c"], capture_output=True, text=True)
    assert good.returncode == 0 and "t_valid_ns = " in good.stdout
    garbled = subprocess.run(script + ["--raw", str(CASES / "stress_garbled_raw.txt"), "--copy", "c"],
                             capture_output=True, text=True)
    print(garbled.stderr)
    assert garbled.returncode != 0 and garbled.stdout == "" and "enable:" in garbled.stderr
    absent = subprocess.run(script + ["--raw", str(tmp_path / "absent.raw"), "--copy", "c"], capture_output=True, text=True)
    assert absent.returncode != 0 and "missing or unreadable" in absent.stderr
