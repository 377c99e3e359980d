# Enable time of a track-and-hold run

"""Time from the rise of en to the end of the first hold edge whose held value is settled.

Reads an ngspice ASCII raw file of one transient run that holds, for each copy TAG of the block,
its enable en_TAG, its output vout_TAG and its bottom-plate control xdut_TAG.s, and the shared
clock clk. For each copy, every rise of clk after the rise of en is a hold edge; the edge ends
when s rises again (Mbp closed), and its held value is vout read a fixed time after the clock
edge, within hold. The settled value is the held value of the last edge in the run, and the last
two edges must agree within the tolerance, or the run is too short to judge. t_valid is the end of
the first edge whose held value is within the tolerance of the settled one, minus the rise of en.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from stress import StressError, read_raw  # noqa: E402

TOLERANCE_V = 1e-3
READ_AFTER_S = 45e-9


class EnableError(Exception):
    pass


def crossings(time, wave, level, rising=True, after=-np.inf):
    """Times after a given time where wave crosses level in the given sense, by linear interpolation."""
    if rising:
        hits = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    else:
        hits = np.nonzero((wave[:-1] > level) & (wave[1:] <= level))[0]
    found = []
    for index in hits:
        t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if moment > after:
            found.append(float(moment))
    return found


def value_at(time, wave, moment):
    return float(np.interp(moment, time, wave))


def enable_time(time, voltages, tag, clock="clk", tolerance=TOLERANCE_V, read_after=READ_AFTER_S):
    """(t_valid, held values, index of the first valid edge, en rise) of one copy."""
    names = {"en": f"en_{tag}", "vout": f"vout_{tag}", "s": f"xdut_{tag}.s", "clk": clock}
    for role, node in names.items():
        if node not in voltages:
            raise EnableError(f"copy {tag}: node '{node}' ({role}) is not in the raw data")
    half = float(np.max(voltages[clock])) / 2
    if half <= 0:
        raise EnableError(f"the clock '{clock}' never rises above 0 V")
    enable = crossings(time, voltages[names["en"]], half)
    if not enable:
        raise EnableError(f"copy {tag}: en never rises")
    start = enable[0]

    # hold edges after the enable, each with its end and its held value
    edges = []
    for edge in crossings(time, voltages[clock], half, after=start):
        read = edge + read_after
        if read > time[-1]:
            break
        ends = crossings(time, voltages[names["s"]], half, after=edge)
        if not ends or ends[0] > read:
            raise EnableError(f"copy {tag}: s does not rise again between the hold edge at {edge * 1e9:.3f} ns "
                              f"and the read at {read * 1e9:.3f} ns")
        edges.append((ends[0], value_at(time, voltages[names["vout"]], read)))
    if len(edges) < 2:
        raise EnableError(f"copy {tag}: {len(edges)} complete hold edge after en, at least 2 are needed")
    held = [value for _, value in edges]
    settled = held[-1]
    if abs(held[-2] - settled) > tolerance:
        raise EnableError(f"copy {tag}: the last two held values differ by {abs(held[-2] - settled) * 1e3:.3f} mV, "
                          "more than the tolerance; the run is too short to judge")
    first = next(index for index, value in enumerate(held) if abs(value - settled) <= tolerance)
    return edges[first][0] - start, held, first, start


def run(raw, tags, clock="clk"):
    if not tags:
        raise EnableError("no copy given")
    wanted = {clock} | {f"{prefix}_{tag}" for tag in tags for prefix in ("en", "vout")} | {f"xdut_{tag}.s" for tag in tags}
    time, voltages = read_raw(raw, wanted)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise EnableError(f"{raw}: time does not increase")
    lines, worst = [], None
    for tag in tags:
        t_valid, held, first, start = enable_time(time, voltages, tag, clock)
        lines.append(f"t_valid_{tag}_ns = {t_valid * 1e9:.4f}")
        lines.append(f"# {tag}: en at {start * 1e9:.3f} ns, valid from hold edge {first + 1}, held "
                     + ", ".join(f"{value:.5f}" for value in held) + " V")
        if worst is None or t_valid > worst[0]:
            worst = (t_valid, tag)
    lines.append(f"t_valid_ns = {worst[0] * 1e9:.4f}")
    lines.append(f"# t_valid_ns at copy {worst[1]}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="enable time of each copy of the block in a transient run")
    parser.add_argument("--raw", required=True, help="ngspice ASCII raw file")
    parser.add_argument("--copy", action="append", default=[], help="copy tag: nodes en_TAG, vout_TAG, xdut_TAG.s")
    parser.add_argument("--clock", default="clk", help="clock node (default clk)")
    options = parser.parse_args(argv)
    try:
        lines = run(options.raw, options.copy, options.clock)
    except (EnableError, StressError) as error:
        print(f"enable: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
