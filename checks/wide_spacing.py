# Wide metal spacing check

import sys
from dataclasses import dataclass

import klayout.db as kdb

from layout import CheckError, check_cells, place, read_cell, region


@dataclass(frozen=True)
class Rule:
    name: str
    space: float
    width: float
    run: float


# Space beside a line wider than width over a run above run, in um
# (SG13G2 layout rules, main_rules.md, 5.16 M1.e and M1.f, 5.17 Mn.e and Mn.f, 5.25 TM2.bR)
RULES = {
    "Metal1": (Rule("M1.e", 0.22, 0.30, 1.0), Rule("M1.f", 0.60, 10.0, 10.0)),
    **{f"Metal{n}": (Rule(f"M{n}.e", 0.24, 0.39, 1.0), Rule(f"M{n}.f", 0.60, 10.0, 10.0)) for n in range(2, 6)},
    "TopMetal2": (Rule("TM2.bR", 5.0, 5.0, 50.0),),
}

# Find pairs up to twice the required space, so that passing cells show their margin
SEARCH = 2.0

# Leave wide TopMetal2 inside inductors out, as the kit's deck does for TM2.bR
EXEMPT = {"TopMetal2": "IND.drawing"}

# List at most this many violations a layer
REPORTED = 10

LAYERS = (*(f"{name}.drawing" for name in RULES), *EXEMPT.values())


@dataclass(frozen=True)
class Facing:
    rule: Rule
    space: float
    run: float
    point: tuple

    @property
    def margin(self):
        return self.space - self.rule.space

    def __str__(self):
        return (f"margin {self.margin:+.3f} um ({self.rule.name}: space {self.space:.3f} um, "
                f"required {self.rule.space:.3f} um, run {self.run:.3f} um) at {place(self.point)}")


# Facing edges

def refuse_angles(metal, name, dbu):
    for edge in metal.edges().each():
        if edge.dx() != 0 and edge.dy() != 0:
            raise CheckError(f"{name} edge from {place((edge.p1.x * dbu, edge.p1.y * dbu))} to "
                               f"{place((edge.p2.x * dbu, edge.p2.y * dbu))} is not horizontal or vertical; "
                               "the check measures Manhattan metal only")


def wide_part(metal, rule, dbu):
    """Where the metal is wider than the rule's width: the opening by half that width."""
    half = round(rule.width / 2 / dbu)
    return metal.sized(-half).sized(half)


def facings(metal, wide, rule, dbu):
    """Each pair of a metal edge and a wide part's edge within the search distance, with a run above the rule's.

    The wide part is the metal left by shrinking it by half the rule's width
    and growing it back, as the kit's deck finds it, so a line of exactly the
    width is not wide. Two edges face each other when they are parallel and
    their outsides point at each other. The space is the distance between
    them and the run the length over which their projections overlap, as
    KLayout's projection limit in the deck measures it. Metal between the two
    edges does not shorten the run, as in the deck.

    Shielding is off, unlike in the deck: with it, KLayout's separation of
    the metal from its own wide part misses two lines that are both wide (two
    1 um Metal1 lines 0.2 um apart over 2 um gave the deck no M1.e marker).
    """
    search = round(SEARCH * rule.space / dbu)
    pairs = metal.separation_check(wide, search, True, kdb.Metrics.Euclidian, None, None, None, False)
    found = []
    for pair in pairs.each():
        first, second = pair.first, pair.second
        horizontal = first.dy() == 0
        if horizontal != (second.dy() == 0):
            continue
        if horizontal:
            low = max(min(first.x1, first.x2), min(second.x1, second.x2))
            high = min(max(first.x1, first.x2), max(second.x1, second.x2))
            across = sorted((first.y1, second.y1))
        else:
            low = max(min(first.y1, first.y2), min(second.y1, second.y2))
            high = min(max(first.y1, first.y2), max(second.y1, second.y2))
            across = sorted((first.x1, second.x1))
        space = across[1] - across[0]
        run = high - low
        if space == 0 or run <= round(rule.run / dbu):
            continue
        middle = (low + high) / 2 * dbu
        centre = (across[0] + across[1]) / 2 * dbu
        found.append(Facing(rule, space * dbu, run * dbu, (middle, centre) if horizontal else (centre, middle)))
    return found


# One cell

def check_layer(layout, layers, name):
    """Every facing stretch of one metal layer under its wide rules, and a note when there is none."""
    dbu = layout.dbu
    metal = region(layout, layers[f"{name}.drawing"])
    if metal.is_empty():
        return None, []
    refuse_angles(metal, name, dbu)
    candidate = metal
    if name in EXEMPT:
        candidate = metal - region(layout, layers[EXEMPT[name]])
    found = set()
    notes = []
    for rule in RULES[name]:
        wide = wide_part(candidate, rule, dbu)
        if wide.is_empty():
            continue
        facing = facings(metal, wide, rule, dbu)
        found.update(facing)
        if not facing:
            notes.append(f"nothing within {SEARCH * rule.space:.3f} um of a line wider than {rule.width:g} um "
                         f"over a run above {rule.run:g} um ({rule.name})")
    if found:
        return None, sorted(found, key=lambda facing: (facing.margin, facing.point))
    if notes:
        return "; ".join(notes), []
    return f"no line wider than {RULES[name][0].width:g} um", []


def check_cell(path, cell, layers):
    """Lines of one cell's report, and whether it passes."""
    layout = read_cell(path, cell, layers)
    lines = []
    absent = []
    passed = True
    for name in RULES:
        note, found = check_layer(layout, layers, name)
        if note is None and not found:
            absent.append(name)
            continue
        if note is not None:
            lines.append(f"{name}: {note}")
            continue
        lines.append(f"{name}: smallest {found[0]}")

        # list the violations, worst first
        violations = [facing for facing in found if facing.margin < -1e-9]
        for facing in violations[:REPORTED]:
            lines.append(f"{name}: violation {facing}")
        if len(violations) > REPORTED:
            lines.append(f"{name}: {len(violations) - REPORTED} more violations")
        passed = passed and not violations
    verdict = "pass" if passed else "fail"
    if absent:
        verdict += f" (no {', '.join(absent)})"
    return lines, verdict, passed


def judge(cell, path, layers, arguments):
    lines, verdict, passed = check_cell(path, cell, layers)
    return [f"{cell}: {line}" for line in (*lines, verdict)], passed


def main(argv=None):
    return check_cells("wide_spacing", "Check the space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) "
                       "in built primitive GDS.", LAYERS, judge, argv)


if __name__ == "__main__":
    sys.exit(main())
