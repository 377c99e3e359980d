# Pedestal figures of a track-and-hold run

"""Read the pedestal of each DC input level from an ngspice log and compute its figures.

The pedestal decks print one line 'pedestal_<level>_mv = value' for each level, the level
written as in benches/track_hold/vgs.sp (0p25 for 0.25 V), and 'settle_mv = value'. Every
expected level must be there exactly once, with a finite value, and no other level; a line that
starts with 'pedestal_' and does not read as such a figure fails the run. From the pedestals
come the spread (largest minus smallest) and, for three levels or more, the deviation from the
least-squares straight line over the input level: the largest absolute deviation and the level
where it lies (the lowest such level when two are equal within 1e-9 mV).
"""

import math
import re

import numpy as np

NINE_LEVELS = ("0p25", "0p60", "0p95", "1p30", "1p65", "2p00", "2p35", "2p70", "3p05")
END_LEVELS = ("0p25", "3p05")
TIE_MV = 1e-9

FIGURE = re.compile(r"^(pedestal_(\d+p\d+)_mv|settle_mv)\s*=\s*(\S+)\s*$")


class PedestalError(Exception):
    pass


def level_volts(tag):
    """The input level in V of a tag such as 0p25."""
    whole, _, fraction = tag.partition("p")
    if not (whole.isdigit() and fraction.isdigit()):
        raise PedestalError(f"level tag '{tag}' does not read as a voltage (as 0p25)")
    return float(f"{whole}.{fraction}")


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise PedestalError(f"{name}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PedestalError(f"{name}: the value is {text}")
    return value


def read_log(log, tags):
    """(pedestals in mV by tag, settle in mV) from the log of a deck that holds the levels tags."""
    pedestals, settle = {}, None
    for line in log.splitlines():
        text = line.strip()
        if not (text.startswith("pedestal_") or text.startswith("settle_mv")):
            continue
        match = FIGURE.match(text)
        if not match:
            raise PedestalError(f"line does not read as a figure: '{text}'")
        name, tag, value = match.groups()
        value = number(value, name)
        if tag is None:
            if settle is not None:
                raise PedestalError("settle_mv printed twice")
            settle = value
            continue
        if tag not in tags:
            raise PedestalError(f"{name}: level {tag} is not one of the deck's levels ({', '.join(tags)})")
        if tag in pedestals:
            raise PedestalError(f"{name} printed twice")
        pedestals[tag] = value

    # every level of the deck, and the settling figure
    missing = [tag for tag in tags if tag not in pedestals]
    if missing:
        raise PedestalError("no pedestal printed for level " + ", ".join(missing))
    if settle is None:
        raise PedestalError("no settle_mv printed")
    return {tag: pedestals[tag] for tag in tags}, settle


def spread(pedestals):
    """Largest minus smallest pedestal."""
    values = list(pedestals.values())
    if len(values) < 2:
        raise PedestalError(f"a spread needs two levels or more, {len(values)} given")
    return max(values) - min(values)


def line_deviation(pedestals):
    """(largest absolute deviation from the least-squares straight line, its level in V)."""
    if len(pedestals) < 3:
        raise PedestalError(f"a straight-line deviation needs three levels or more, {len(pedestals)} given")
    order = sorted((level_volts(tag), value) for tag, value in pedestals.items())
    levels = np.array([level for level, _ in order])
    values = np.array([value for _, value in order])
    if len(set(levels)) != len(levels):
        raise PedestalError("two pedestals at the same level")

    # least squares over the level, then the largest deviation from that line
    slope, offset = np.polyfit(levels, values, 1)
    deviation = np.abs(values - (offset + slope * levels))
    worst = int(np.argmax(deviation >= deviation.max() - TIE_MV))
    return float(deviation[worst]), float(levels[worst])


def figure_lines(pedestals, settle, line=True):
    """The printed figures: each pedestal, settle_mv, spread_mv and, with line, the line deviation."""
    lines = [f"pedestal_{tag}_mv = {value:.4f}" for tag, value in pedestals.items()]
    lines.append(f"settle_mv = {settle:.4f}")
    lines.append(f"spread_mv = {spread(pedestals):.4f}")
    if line:
        deviation, level = line_deviation(pedestals)
        lines.append(f"line_dev_mv = {deviation:.4f}")
        lines.append(f"line_dev_level_v = {level:.2f}")
    return lines
