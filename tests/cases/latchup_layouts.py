# Substrate tie distance test layouts

import sys
from pathlib import Path

# Put tests/ on the path, since this file also runs as a script from tests/cases.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import layout_probe  # noqa: E402
from layout_probe import ACTIV, METAL1, NWELL, PSD, UNDEFINED, write_layouts  # noqa: E402

# pSD beyond the diffusion, in um
IMPLANT = 0.03


class Drawing(layout_probe.Drawing):
    def pplus(self, x1, y1, x2, y2):
        self.rect(ACTIV, x1, y1, x2, y2)
        self.rect(PSD, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)

    def tie(self, x1, y1, x2, y2):
        self.pplus(x1, y1, x2, y2)
        self.rect(METAL1, x1, y1, x2, y2)

    def nplus(self, x1, y1, x2, y2):
        self.rect(ACTIV, x1, y1, x2, y2)


# Far edge of an N+ strip right of a tie bar that ends at x = 0
def strip_cell(name, far_x):
    drawing = Drawing(name)
    drawing.tie(-1.0, -5.0, 0.0, 5.0)
    drawing.nplus(1.0, -1.0, far_x, 1.0)
    return drawing


# N+ rectangle whose top right corner lies on a 3-4-5 triangle from the corner of a tie square at the origin
def diagonal_cell(name, top):
    drawing = Drawing(name)
    drawing.tie(-1.0, -1.0, 0.0, 0.0)
    drawing.nplus(4.0, 8.0, 12.0, top)
    return drawing


# L-shaped tie of two bars and an N+ square beyond both ends
def l_tie_cell(name):
    drawing = Drawing(name)
    drawing.tie(0.0, 0.0, 8.0, 1.0)
    drawing.tie(0.0, 1.0, 1.0, 6.0)
    drawing.nplus(10.0, 10.0, 20.0, 20.0)
    return drawing


# Two strips past the limit on either side of a central tie, 22 um and 21 um
# from it, the worse one drawn first
def two_cell(name, worse):
    drawing = Drawing(name)
    drawing.tie(-0.5, -5.0, 0.5, 5.0)
    strips = {"right": [(1.5, 22.5), (-21.5, -1.5)], "left": [(-22.5, -1.5), (1.5, 21.5)]}[worse]
    for x1, x2 in strips:
        drawing.nplus(x1, -1.0, x2, 1.0)
    return drawing


# N+ strip on the midline between two tie bars, 100 um long
def midline_cell(name):
    drawing = Drawing(name)
    drawing.tie(-1.0, -20.0, 101.0, -19.0)
    drawing.tie(-1.0, 19.0, 101.0, 20.0)
    drawing.nplus(0.0, -0.5, 100.0, 0.5)
    return drawing


# A 40 um N+ strip with a tie at one end only
def long_strip_cell(name):
    drawing = Drawing(name)
    drawing.tie(-1.0, -1.0, 0.0, 1.0)
    drawing.nplus(0.5, -0.5, 40.5, 0.5)
    return drawing


def no_tie_cell(name):
    drawing = Drawing(name)
    drawing.nplus(0.0, 0.0, 2.0, 1.0)
    return drawing


# n-well tap and p+ diffusion in an n-well 30 um from a tie, and no N+ in PWell
def well_only_cell(name):
    drawing = Drawing(name)
    drawing.tie(-1.0, -1.0, 0.0, 1.0)
    drawing.rect(NWELL, 28.0, -3.0, 36.0, 3.0)
    drawing.nplus(30.0, -1.0, 31.0, 1.0)
    drawing.pplus(32.0, -1.0, 34.0, 1.0)
    return drawing


# N+ reaching 3 um from a tie, and an n-well tap 30 um away that LU.b leaves out
def well_excluded_cell(name):
    drawing = Drawing(name)
    drawing.tie(-1.0, -1.0, 0.0, 1.0)
    drawing.nplus(1.0, -0.5, 3.0, 0.5)
    drawing.rect(NWELL, 28.0, -3.0, 34.0, 3.0)
    drawing.nplus(30.0, -1.0, 31.0, 1.0)
    return drawing


# N+ beside p+ diffusion in an n-well, which is no substrate tie, and 25 um from the real tie
def well_psd_cell(name):
    drawing = Drawing(name)
    drawing.tie(-1.0, -5.0, 0.0, 5.0)
    drawing.nplus(1.0, -0.5, 25.0, 0.5)
    drawing.rect(NWELL, 25.5, -3.0, 30.0, 3.0)
    drawing.pplus(26.5, -1.0, 28.5, 1.0)
    return drawing


def empty_cell(name):
    return Drawing(name)


def unknown_layer_cell(name):
    drawing = strip_cell(name, 10.0)
    drawing.rect(UNDEFINED, 0.0, 2.0, 1.0, 3.0)
    return drawing


# Case name, drawing function and its options
CASES = {
    "latchup_strip_inside": (strip_cell, {"far_x": 19.995}),
    "latchup_strip_limit": (strip_cell, {"far_x": 20.0}),
    "latchup_strip_outside": (strip_cell, {"far_x": 20.005}),
    "latchup_diagonal_inside": (diagonal_cell, {"top": 15.995}),
    "latchup_diagonal_outside": (diagonal_cell, {"top": 16.005}),
    "latchup_l_tie": (l_tie_cell, {}),
    "latchup_two_right_worse": (two_cell, {"worse": "right"}),
    "latchup_two_left_worse": (two_cell, {"worse": "left"}),
    "latchup_midline": (midline_cell, {}),
    "latchup_long_strip": (long_strip_cell, {}),
    "latchup_no_tie": (no_tie_cell, {}),
    "latchup_well_only": (well_only_cell, {}),
    "latchup_well_excluded": (well_excluded_cell, {}),
    "latchup_well_psd": (well_psd_cell, {}),
    "latchup_empty": (empty_cell, {}),
    "latchup_unknown_layer": (unknown_layer_cell, {}),
}


def write(folder, name):
    """Write a case's GDS into folder and return its path."""
    function, options = CASES[name]
    return function(name, **options).write(folder)


if __name__ == "__main__":
    sys.exit(write_layouts("latchup_layouts", CASES, write, sys.argv[1:]))
