# Substrate tie distance check (LU.b)

import sys
from dataclasses import dataclass

import klayout.db as kdb
import numpy as np

from layout import CheckError, check_cells, place, read_cell, region

# Largest distance from N+ Activ in PWell to a pSD-PWell tie, in um
# (SG13G2 layout rules, main_rules.md, 7.2, LU.b)
REACH = 20.0

# Find the largest distance to within 0.05 nm, a hundredth of the 5 nm grid step,
# so that one grid step past the limit always fails and one inside passes.
TOLERANCE = 0.00005

# Bounds of the search, beyond which the cell is not checked
MAX_SPLITS = 200
MAX_PIECES = 2_000_000
CHUNK = 1_000_000

LAYERS = ("Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "DigiSub.drawing")


class LatchupFailure(Exception):
    pass


@dataclass
class Reach:
    distance: float
    point: tuple
    tie: tuple


# Regions as the kit's deck derives them

def nplus_and_ties(layout, layers):
    """N+ Activ in PWell and the pSD-PWell ties, as ihp-sg13g2.drc derives nact_fet and ptap."""
    activ = region(layout, layers["Activ.drawing"])
    psd = region(layout, layers["pSD.drawing"])
    nsd_block = region(layout, layers["nSD.block"])
    digisub = region(layout, layers["DigiSub.drawing"])

    # take PWell as the cell's extent outside NWell, PWell blocks and the 1 nm rim of DigiSub
    extent = kdb.Region(layout.top_cell().bbox())
    pwell = extent - region(layout, layers["PWell.block"]) - region(layout, layers["NWell.drawing"])
    pwell -= digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    nplus = (activ - (psd + nsd_block)) & pwell
    ties = (activ & psd) & pwell
    return nplus.merged(), ties.merged()


# Distance to the ties

def tie_segments(ties):
    segments = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges().each()]
    return np.array(segments, dtype=float).reshape(-1, 4)


def nearest(points, segments):
    """Distance of each point to the nearest tie edge, and the nearest point on it."""
    distance = np.empty(len(points))
    foot = np.empty((len(points), 2))
    start = segments[:, 0:2]
    direction = segments[:, 2:4] - start
    length = np.maximum((direction ** 2).sum(axis=1), 1e-30)
    step = max(1, CHUNK // max(1, len(segments)))
    for first in range(0, len(points), step):
        block = points[first:first + step]
        offset = block[:, None, :] - start[None, :, :]
        along = np.clip((offset * direction[None, :, :]).sum(axis=2) / length[None, :], 0.0, 1.0)
        closest = start[None, :, :] + along[:, :, None] * direction[None, :, :]
        squared = ((block[:, None, :] - closest) ** 2).sum(axis=2)
        best = squared.argmin(axis=1)
        rows = np.arange(len(block))
        distance[first:first + step] = np.sqrt(squared[rows, best])
        foot[first:first + step] = closest[rows, best]
    return distance, foot


# Farthest N+ point

def trapezoids(nplus):
    """N+ as trapezoids with horizontal bottom and top: rows of y bottom, y top and the four corner x."""
    rows = []
    for piece in nplus.decompose_trapezoids_to_region().each():
        points = [(point.x, point.y) for point in piece.each_point_hull()]
        bottom = min(y for _, y in points)
        top = max(y for _, y in points)
        low = [x for x, y in points if y == bottom]
        high = [x for x, y in points if y == top]
        rows.append((bottom, top, min(low), max(low), min(high), max(high)))
    return np.array(rows, dtype=float).reshape(-1, 6)


def corners(pieces):
    bottom, top, bottom_left, bottom_right, top_left, top_right = pieces.T
    return np.stack([np.stack([bottom_left, bottom], axis=1), np.stack([bottom_right, bottom], axis=1),
                     np.stack([top_right, top], axis=1), np.stack([top_left, top], axis=1)], axis=1)


def centres_and_radii(pieces):
    points = corners(pieces)
    centre = points.mean(axis=1)
    radius = np.sqrt(((points - centre[:, None, :]) ** 2).sum(axis=2)).max(axis=1)
    return centre, radius


def split(pieces):
    """Halve each trapezoid across its longer extent."""
    bottom, top, bottom_left, bottom_right, top_left, top_right = pieces.T
    height = top - bottom
    width = np.maximum(bottom_right - bottom_left, top_right - top_left)
    across = height > width

    # cut tall pieces at half height
    tall = pieces[across]
    b, t, bl, br, tl, tr = tall.T
    middle = (b + t) / 2
    middle_left = (bl + tl) / 2
    middle_right = (br + tr) / 2
    lower = np.stack([b, middle, bl, br, middle_left, middle_right], axis=1)
    upper = np.stack([middle, t, middle_left, middle_right, tl, tr], axis=1)

    # cut wide pieces along the line joining the middles of bottom and top
    wide = pieces[~across]
    b, t, bl, br, tl, tr = wide.T
    bottom_middle = (bl + br) / 2
    top_middle = (tl + tr) / 2
    left = np.stack([b, t, bl, bottom_middle, tl, top_middle], axis=1)
    right = np.stack([b, t, bottom_middle, br, top_middle, tr], axis=1)
    return np.concatenate([lower, upper, left, right])


def farthest(nplus, segments, tolerance):
    """The N+ point farthest from every tie, within tolerance (database units) of the true largest distance.

    The distance to the ties changes by at most the distance moved, so over a
    convex piece of N+ it stays below the distance at the piece's centre plus
    the centre's distance to the farthest corner. Corners and centres are N+
    points, so the largest distance found there is a lower bound. Pieces whose
    upper bound exceeds that lower bound by more than the tolerance are halved
    until none is left, and then no N+ point lies more than the tolerance
    beyond the point found. N+ never overlaps a tie, so its distance to the
    nearest tie edge is its distance to the ties.
    """
    pieces = trapezoids(nplus)
    points = corners(pieces).reshape(-1, 2)
    distance, _ = nearest(points, segments)
    best = int(distance.argmax())
    found = (distance[best], points[best])

    # halve the pieces that may still hold a farther point
    for _ in range(MAX_SPLITS):
        centre, radius = centres_and_radii(pieces)
        distance, _ = nearest(centre, segments)
        best = int(distance.argmax())
        if distance[best] > found[0]:
            found = (distance[best], centre[best])
        pieces = pieces[distance + radius > found[0] + tolerance]
        if len(pieces) == 0:
            return found
        if 2 * len(pieces) > MAX_PIECES:
            raise CheckError(f"the farthest N+ point was not found within {MAX_PIECES} pieces")
        pieces = split(pieces)
    raise CheckError(f"the farthest N+ point was not found within {MAX_SPLITS} splits")


def reach(layout, layers):
    """The farthest N+ point from every substrate tie, or None for a cell without N+ in PWell.

    The kit's deck (7_2_latchup.drc) grows the ties by 20 um in octagonal
    steps of 0.5 um and flags only an N+ shape that the grown ties do not touch
    at all, so it passes a long N+ shape with one end near a tie. Here every
    point of N+ is held to the rule, at its Euclidean distance.
    """
    nplus, ties = nplus_and_ties(layout, layers)
    if nplus.is_empty():
        return None
    dbu = layout.dbu
    if ties.is_empty():
        box = nplus.bbox()
        outline = f"{place((box.left * dbu, box.bottom * dbu))} to {place((box.right * dbu, box.top * dbu))}"
        raise LatchupFailure(f"N+ Activ in PWell ({nplus.area() * dbu * dbu:.3f} um2 within {outline}) "
                             "but no substrate tie (pSD Activ in PWell) in the cell")
    segments = tie_segments(ties)
    distance, point = farthest(nplus, segments, TOLERANCE / dbu)
    _, foot = nearest(point[None, :], segments)
    return Reach(distance * dbu, tuple(point * dbu), tuple(foot[0] * dbu))


# One cell

def check_cell(path, cell, layers):
    """The cell's verdict line, and whether it passes LU.b."""
    layout = read_cell(path, cell, layers)
    try:
        found = reach(layout, layers)
    except LatchupFailure as failure:
        return f"LU.b fails: {failure}", False
    if found is None:
        return "no N+ Activ in PWell: LU.b pass", True
    passed = found.distance <= REACH + 1e-9
    verdict = "LU.b pass" if passed else f"LU.b over by {found.distance - REACH:.4f} um"
    return (f"largest distance from N+ to a substrate tie {found.distance:.4f} um at {place(found.point)}, "
            f"nearest tie at {place(found.tie)}: {verdict}"), passed


def judge(cell, path, layers, arguments):
    line, passed = check_cell(path, cell, layers)
    return [f"{cell}: {line}"], passed


def main(argv=None):
    return check_cells("latchup", "Check that all N+ Activ in PWell lies within 20 um of a substrate tie (LU.b) "
                       "in built primitive GDS.", LAYERS, judge, argv)


if __name__ == "__main__":
    sys.exit(main())
