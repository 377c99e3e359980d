# Pre-charge device Ma

import argparse
import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

import devices
import primitive_hand as hand
import sizing
from primitive_hand import HandError

LIMITS = hand.ROOT / "signoff" / "track_hold.limits.toml"
NETLIST_SCRIPT = hand.ROOT / "primitives" / "netlist.tcl"

# Pre-charge path: Ma from vdd to p (gate VS1), Mblk from p to g (gate z at 0 V, well t at VDD)
MA_WIDTHS_UM = (1.0, 2.0, 4.0)
MA_LENGTH_UM = 0.5
MBLK_UM = (1.0, 0.5)
P_TO_VDD_F = 30e-15
SETTLE_V = 0.1

# The pre-charge has to finish inside the 2 ns of delay on gd
TARGET_S = 2e-9

# VS1 falls at START_S with an ideal edge, and the run stops long after the slowest charge
START_S = 0.2e-9
EDGE_S = 20e-12
STOP_S = 20e-9
MAX_STEP_S = 5e-12

# Delay cells in the load of the delay bench: a 3.6 um square cap_cmim, 20.0 fF at cap_typ
DELAY_CELLS = ("delay_s4", "delay_s8")
DELAY_LOAD_UM = 3.6
DELAY_RISE_S = 1e-9
DELAY_WIDTH_S = 40e-9
DELAY_STOP_S = 82e-9
DELAY_STEP_S = 20e-12


# Inputs

def gate_load(corner):
    """Every load on `g` in the hand analysis's budget, for MS at its chosen size."""
    figures = sizing.Devices(corner, sizing.Sizes())
    loads = sizing.budget(figures, sizing.TOP_INPUT, sizing.TOP_INPUT + sizing.GATE_DRIVE_TARGET)
    total = loads.total("g")
    if not total > 0:
        raise HandError(f"corner {corner['name']}: the budget has no load on g")
    return total


def cell_netlist(cell):
    result = subprocess.run(["tclsh", str(NETLIST_SCRIPT), cell], cwd=hand.ROOT, capture_output=True, text=True,
                            timeout=60)
    if result.returncode != 0 or ".subckt" not in result.stdout.lower():
        raise HandError(f"no netlist for {cell}: {result.stderr.strip() or 'netlist.tcl wrote no subcircuit'}")
    return result.stdout


# Decks

def precharge_deck(corner, widths, c_gate):
    """One copy of the path per Ma width, all on one VS1 edge.

    The VS1, z and t sources and the two capacitors are ideal elements of this analysis bench only.
    """
    _, _, vdd = devices.corner_values(corner)
    body = [
        f"Vdd vdd 0 {vdd}",
        f"Vt t 0 {vdd}",
        "Vz z 0 0",
        f"Vs1 vs1 0 pulse({vdd} 0 {START_S:g} {EDGE_S:g} {EDGE_S:g} {2 * STOP_S:g} {4 * STOP_S:g})",
    ]
    for k, width in enumerate(widths):
        body += [
            devices.instance("pmos", f"ma{k}", f"p{k} vs1 vdd vdd", width, MA_LENGTH_UM),
            devices.instance("pmos", f"mblk{k}", f"g{k} z p{k} t", *MBLK_UM),
            f"Cp{k} p{k} vdd {P_TO_VDD_F:g}",
            f"Cg{k} g{k} 0 {c_gate:g}",
        ]
    body.append(".ic " + " ".join(f"v(g{k})=0" for k in range(len(widths))))
    return devices.deck(
        f"Pre-charge of g through Ma and Mblk at {corner['name']}", corner, body,
        [f"tran {MAX_STEP_S:g} {STOP_S:g} 0 {MAX_STEP_S:g}"],
        ["v(vs1)"] + [f"v(g{k})" for k in range(len(widths))])


def delay_deck(corner, cell, netlist):
    """The cell on an ideal pulse of this analysis bench, into the load of the delay bench."""
    _, _, vdd = devices.corner_values(corner)
    body = [
        f".lib cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        netlist.strip(),
        f"Vdd vdd 0 {vdd}",
        f"Vin in 0 pulse(0 {vdd} {DELAY_RISE_S:g} {EDGE_S:g} {EDGE_S:g} {DELAY_WIDTH_S:g} {2 * DELAY_WIDTH_S:g})",
        f"Xcell in y vdd 0 {cell}",
        f"Xload y 0 cap_cmim w={DELAY_LOAD_UM}u l={DELAY_LOAD_UM}u m=1",
    ]
    return devices.deck(f"{cell} edges at {corner['name']}", corner, body,
                        [f"tran {DELAY_STEP_S:g} {DELAY_STOP_S:g} 0 {DELAY_STEP_S:g}"], ["v(in)", "v(y)"])


# Waveforms

def read_waves(path, count):
    """Time and `count` node voltages, with time strictly rising."""
    table = devices.read_table(path, 1 + count)
    if len(table) < 3:
        raise HandError(f"{path}: only {len(table)} time points")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise HandError(f"{path}: time does not rise from line to line")
    return table[:, 0], table[:, 1:].T


def crossing(time, values, level, rising, after=0.0):
    """First time after `after` at which values pass level in the given direction, interpolated."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    sign = 1 if rising else -1
    above = sign * (values - level) >= 0
    for k in range(1, len(time)):
        if time[k] > after and above[k] and not above[k - 1]:
            fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
            return time[k - 1] + fraction * (time[k] - time[k - 1])
    edge = "rises through" if rising else "falls through"
    raise HandError(f"the waveform never {edge} {level:.4g} V after {after * 1e9:g} ns "
                    f"(it ends at {values[-1]:.4g} V)")


def settle_times(time, vs1, gates, vdd):
    """Time from the fall of VS1 through VDD/2 to each g within SETTLE_V of VDD."""
    start = crossing(time, vs1, vdd / 2, rising=False)
    return [crossing(time, gate, vdd - SETTLE_V, rising=True, after=start) - start for gate in gates]


# Simulations

def charge_times(corner, c_gate, widths=MA_WIDTHS_UM):
    _, _, vdd = devices.corner_values(corner)
    with tempfile.TemporaryDirectory(prefix="ma_sizing_") as workdir:
        hand.run_batch(precharge_deck(corner, widths, c_gate), workdir)
        time, waves = read_waves(Path(workdir) / devices.OUTPUT, 1 + len(widths))
    return dict(zip(widths, settle_times(time, waves[0], waves[1:], vdd)))


def delay_edges(corner, cell):
    """Rising and falling delay of a non-inverting delay cell, 50 % to 50 %."""
    _, _, vdd = devices.corner_values(corner)
    netlist = cell_netlist(cell)
    with tempfile.TemporaryDirectory(prefix="ma_delay_") as workdir:
        hand.run_batch(delay_deck(corner, cell, netlist), workdir)
        time, (stimulus, output) = read_waves(Path(workdir) / devices.OUTPUT, 2)
    half = vdd / 2
    rise_in = crossing(time, stimulus, half, rising=True)
    fall_in = crossing(time, stimulus, half, rising=False, after=rise_in)
    rise = crossing(time, output, half, rising=True, after=rise_in) - rise_in
    fall = crossing(time, output, half, rising=False, after=fall_in) - fall_in
    return rise, fall


# Hand estimate

def hand_time(corner, width, c_gate):
    """Elmore time constant of the two on-resistances, times ln(VDD / SETTLE_V).

    Ma charges the capacitor on p as well as g, so it carries both.
    """
    _, _, vdd = devices.corner_values(corner)
    ma = devices.on_resistance("pmos", width, MA_LENGTH_UM, vdd, vdd, corner)
    mblk = devices.on_resistance("pmos", *MBLK_UM, vdd, vdd, corner)
    tau = ma * (P_TO_VDD_F + c_gate) + mblk * c_gate
    return tau * math.log(vdd / SETTLE_V)


# Choice

def pick_width(worst_by_width, target=TARGET_S):
    """The narrowest Ma whose worst charge time is within target."""
    if not worst_by_width:
        raise HandError("no Ma widths to choose from")
    meeting = [width for width, time in worst_by_width.items() if time <= target]
    if not meeting:
        fastest = min(worst_by_width, key=worst_by_width.get)
        raise HandError(f"no Ma width charges g within {target * 1e9:g} ns; the fastest, {fastest:g} um, "
                        f"takes {worst_by_width[fastest] * 1e9:.3f} ns")
    return min(meeting)


def worst_over_corners(by_corner):
    """For each width, the longest time over the corners and the corner that has it."""
    if not by_corner:
        raise HandError("no corners to compare")
    widths = next(iter(by_corner.values())).keys()
    worst = {}
    for width in widths:
        corner = max(by_corner, key=lambda name: by_corner[name][width])
        worst[width] = (by_corner[corner][width], corner)
    return worst


def main():
    parser = argparse.ArgumentParser(description="Charge time of g through Ma and Mblk, and the width of Ma")
    parser.add_argument("--corner", action="append", help="corner name (default: every locked corner of the track-and-hold)")
    parser.add_argument("--delay", action="append", help=f"delay cell to hold against the charge time "
                        f"(default: {' '.join(DELAY_CELLS)})")
    parser.add_argument("--no-delay", action="store_true", help="leave out the delay cells")
    arguments = parser.parse_args()
    names = arguments.corner or [corner["name"] for corner in hand.read_corners(LIMITS)]
    corners = [hand.corner_named(name, LIMITS) for name in names]

    # charge g at each corner
    times, hands, loads = {}, {}, {}
    print(f"ma_sizing: Mblk {MBLK_UM[0]:g} / {MBLK_UM[1]:g} um, {P_TO_VDD_F * 1e15:g} fF from p to vdd, "
          f"g from 0 V to VDD - {SETTLE_V:g} V")
    for corner in corners:
        name = corner["name"]
        loads[name] = gate_load(corner)
        times[name] = charge_times(corner, loads[name])
        hands[name] = {width: hand_time(corner, width, loads[name]) for width in MA_WIDTHS_UM}
        cells = "  ".join(f"Ma {width:g} um {times[name][width] * 1e9:.3f} ns (hand {hands[name][width] * 1e9:.3f})"
                          for width in MA_WIDTHS_UM)
        print(f"{name}: Cg {loads[name] * 1e15:.2f} fF  {cells}")

    # choose the narrowest width that meets the target everywhere
    worst = worst_over_corners(times)
    for width, (time, corner) in worst.items():
        print(f"worst Ma {width:g} um: {time * 1e9:.3f} ns at {corner}")
    chosen = pick_width({width: time for width, (time, _) in worst.items()})
    print(f"chosen: Ma {chosen:g} / {MA_LENGTH_UM:g} um, worst {worst[chosen][0] * 1e9:.3f} ns at {worst[chosen][1]}, "
          f"target {TARGET_S * 1e9:g} ns")
    if arguments.no_delay:
        return

    # hold each delay cell's shorter edge against the chosen charge time
    meeting = []
    for cell in arguments.delay or DELAY_CELLS:
        margins = []
        for corner in corners:
            name = corner["name"]
            rise, fall = delay_edges(corner, cell)
            margins.append(min(rise, fall) - times[name][chosen])
            verdict = "longer" if margins[-1] > 0 else "SHORTER"
            print(f"{cell} {name}: rise {rise * 1e9:.3f} ns, fall {fall * 1e9:.3f} ns, "
                  f"{verdict} than Ma {chosen:g} um ({times[name][chosen] * 1e9:.3f} ns) by {abs(margins[-1]) * 1e9:.3f} ns")
        if min(margins) > 0:
            meeting.append(cell)
    print(f"delay cells longer than the charge at every corner: {' '.join(meeting) or 'none'}")


if __name__ == "__main__":
    try:
        main()
    except HandError as error:
        sys.exit(f"ma_sizing: {error}")
