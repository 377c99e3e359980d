# Phase table of the track-and-hold devices

"""Write doc/phase_table.md: the state of every device of the block in each phase, from a run.

The node voltages come from the stress bench's raw file at one corner (every device node is
saved there), and the thresholds from ngspice sweeps of the kit's hv devices at the same corner
(devices.threshold). A device is on when its gate drive passes the threshold at its source-body
bias by more than MARGIN_V, off when it falls short by more than MARGIN_V, and near threshold in
between. An on device with more than IDLE_V across it conducts from its higher node to its lower.
"""

import argparse
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "xschem"))

import primitive_hand as hand  # noqa: E402
import stress  # noqa: E402
from enable import crossings  # noqa: E402
import track_hold_sch  # noqa: E402

MARGIN_V = 0.1
IDLE_V = 0.01
VSB_GRID = np.linspace(0.0, 3.3, 12)
COMMAND = "make phases"
COPIES = (("xdut_lo", "0.25 V"), ("xdut_hi", "3.05 V"))

# Threshold of the kit's hv devices at the rated lengths, by maximum-gm extrapolation
WIDTH_UM = 1.0
LENGTH_UM = {"nmos": 0.6, "pmos": 0.5}


class PhaseError(Exception):
    pass


# The return instants: just before Mbp closes again and just before x rises, and after the reset
# of the latch, which follows the rise of x by about 2 ns at tt
RETURN_LEAD_S = 0.3e-9
RESET_WAIT_S = 4e-9


def first(time, wave, level, rising, after, what):
    found = crossings(time, wave, level, rising, after)
    if not found:
        raise PhaseError(f"{what}: no {'rise' if rising else 'fall'} through {level:.2f} V after {after * 1e9:.3f} ns")
    return found[0]


def phase_instants(time, voltages, copy, start, vdd=3.3):
    """The instants of hold, pre-charge, track and three steps of the return to hold in the period
    that starts with the clock fall after start. The return follows rule 11: MS is cut off while
    Mbp is open, and Mbp closes again (s rises) before b is grounded; x rises (k) once b is
    grounded, and the latch is reset a few ns later."""
    half = vdd / 2
    node = lambda name: voltages[f"{copy}.{name}"]  # noqa: E731
    track_start = first(time, node("h"), half, False, start, f"{copy}.h")
    precharge_end = first(time, node("vs2"), half, False, track_start, f"{copy}.vs2")
    hold_edge = first(time, node("h"), half, True, precharge_end, f"{copy}.h")
    closed = first(time, node("s"), half, True, hold_edge, f"{copy}.s")
    released = first(time, node("k"), half, True, hold_edge, f"{copy}.k")
    return [("hold", track_start - 5e-9),
            ("pre-charge", (track_start + precharge_end) / 2),
            ("track", hold_edge - 5e-9),
            ("return, cut off", closed - RETURN_LEAD_S),
            ("return, b grounded", released - RETURN_LEAD_S),
            ("return, g discharged", released + RESET_WAIT_S)]


def state(kind, pins, vth):
    """The state of one device from its pin voltages and its threshold curve."""
    d, g, s, b = pins["d"], pins["g"], pins["s"], pins["b"]
    if kind == "nmos":
        low, high = (d, s) if d <= s else (s, d)
        overdrive = g - low - np.interp(max(low - b, 0.0), VSB_GRID, vth)
    else:
        low, high = (d, s) if d <= s else (s, d)
        overdrive = high - g - np.interp(max(b - high, 0.0), VSB_GRID, vth)
    if overdrive < -MARGIN_V:
        return "off"
    if overdrive <= MARGIN_V:
        return "near threshold"
    return "on" if high - low <= IDLE_V else "on, conducting"


def direction(pins, nodes):
    """The pin names from the higher node to the lower one."""
    if pins["d"] >= pins["s"]:
        return f"{nodes['d']} to {nodes['s']}"
    return f"{nodes['s']} to {nodes['d']}"


def schematic_names():
    """The device names of the schematic, as the architecture spells them, by their lowercase form."""
    names = {}
    for group in track_hold_sch.groups("track_hold"):
        for _, name, _, _ in group:
            names[name.lower()] = name
    return names


def table(devices, time, voltages, vth, copy, instants):
    spelled = schematic_names()
    rows = []
    for device in devices:
        if not device.name.startswith(copy + ".") or device.name.count(".") != 1:
            continue
        cells = []
        for _, moment in instants:
            pins = {pin: 0.0 if node == "0" else float(np.interp(moment, time, voltages[node]))
                    for pin, node in device.nodes.items()}
            names = {pin: node.split(".", 1)[-1] if node != "0" else "vss" for pin, node in device.nodes.items()}
            text = state(device.kind, pins, vth[device.kind])
            if text == "on, conducting":
                text = f"on, {direction(pins, names)}"
            cells.append(text)
        local = device.name.split(".", 1)[1][1:]
        rows.append((spelled.get(local, local), device.kind, cells))
    if not rows:
        raise PhaseError(f"no device of {copy} at the block's top level")
    return rows


def thresholds(corner):
    """Threshold against source-body bias of each kind at the corner, from ngspice."""
    import devices as kit  # noqa: E402
    curves = {}
    for kind in ("nmos", "pmos"):
        values = kit.threshold(kind, WIDTH_UM, LENGTH_UM[kind], list(VSB_GRID), corner)
        curves[kind] = np.abs(np.asarray(values, dtype=float))
        if curves[kind].shape != VSB_GRID.shape or not np.all(np.isfinite(curves[kind])):
            raise PhaseError(f"threshold sweep of the {kind} gave {values}")
    return curves


def git_commit():
    result = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "xschem", "benches", "analysis"], cwd=ROOT,
                             capture_output=True, text=True)
    return result.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def write(path, corner, commit, runs, seconds, vth):
    lines = ["# Phase table of the track-and-hold", "",
             f"This page is generated by `{COMMAND}` (`analysis/phase_table.py`) from the sources at commit `{commit}`, "
             f"in {seconds:.0f} s. Do not edit it. Change the generator or the schematic and run `{COMMAND}` again.", "",
             f"You read here the state of every device at the top level of `track_hold` in each phase, at {corner}, "
             "from the stress bench (`benches/track_hold/stress.sp`), which saves every device node. Copy lo sits at "
             "vin 0.25 V and copy hi at 3.05 V; the instants are taken in the third period, before the input step. "
             "The devices inside the logic cells are left out; their function is shown by the cells' own benches.", "",
             f"A device is on when its gate drive passes its threshold at its source-body bias by more than {MARGIN_V} V, "
             f"off when it falls short by more than {MARGIN_V} V, and near threshold in between. An on device with more "
             f"than {IDLE_V * 1e3:.0f} mV across it conducts from the first node named to the second. The thresholds "
             "come from ngspice sweeps of 1 um devices at the rated lengths (`devices.threshold`): "
             f"nmos {vth['nmos'][0]:.3f} V to {vth['nmos'][-1]:.3f} V and pmos {vth['pmos'][0]:.3f} V to "
             f"{vth['pmos'][-1]:.3f} V over a source-body bias of 0 V to 3.3 V.", ""]
    for (copy, level), (instants, rows) in runs.items():
        lines += [f"## vin {level}", "",
                  "Instants: " + ", ".join(f"{name} {moment * 1e9:.2f} ns" for name, moment in instants) + ".", "",
                  "| device | type | " + " | ".join(name for name, _ in instants) + " |",
                  "|---|---|" + "---|" * len(instants)]
        lines += [f"| {name} | {kind} | " + " | ".join(cells) + " |" for name, kind, cells in rows]
        lines.append("")
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase table of the track-and-hold devices from a stress run")
    parser.add_argument("--run", required=True, help="run folder of the stress bench (stress.raw, cells.spice, run.sp)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--start", type=float, default=240e-9,
                        help="the period begins at the fall of h after this time (default: the third period)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "phase_table.md"))
    options = parser.parse_args(argv)
    began = clock.time()
    folder = Path(options.run)
    try:
        corner = hand.corner_named(options.corner)
        devices, _ = stress.flatten(stress.read_netlist([folder / "cells.spice", folder / "run.sp"]))
        wanted = {node for device in devices for node in device.nodes.values()}
        wanted |= {f"{copy}.{name}" for copy, _ in COPIES for name in ("h", "vs2", "k", "hdo", "s")}
        time, voltages = stress.read_raw(folder / "stress.raw", wanted)
        vth = thresholds(corner)
        runs = {}
        for copy, level in COPIES:
            instants = phase_instants(time, voltages, copy, options.start)
            runs[(copy, level)] = (instants, table(devices, time, voltages, vth, copy, instants))
    except (PhaseError, stress.StressError, hand.HandError) as error:
        print(f"phase_table: {error}", file=sys.stderr)
        return 1
    write(options.out, options.corner, git_commit(), runs, clock.time() - began, vth)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
