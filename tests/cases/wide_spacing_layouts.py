# Wide metal spacing test layouts

import sys
from pathlib import Path

import klayout.db as kdb

# Put tests/ on the path, since this file also runs as a script from tests/cases.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import layout_probe  # noqa: E402
from layout_probe import IND, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2, UNDEFINED, write_layouts  # noqa: E402

LAYERS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5,
          "TopMetal2": TOPMETAL2}

# Space beside a line wider than 0.3 um (Metal1) or 0.39 um, and the width of a narrow neighbour, in um
E_RULE = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24}
NARROW = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20, "TopMetal2": 2.0}
STEP = 0.005


class Drawing(layout_probe.Drawing):
    def rect(self, layer, x1, y1, x2, y2):
        super().rect(LAYERS[layer] if isinstance(layer, str) else layer, x1, y1, x2, y2)


def pair(drawing, layer, width, length, space, run, neighbour=None, start=0.0):
    """A wide line from y = 0 down, and above it a neighbour over the given run from x = start."""
    drawing.rect(layer, 0.0, -width, length, 0.0)
    drawing.rect(layer, start, space, start + run, space + (neighbour or NARROW[layer]))


# A wide line and a narrow neighbour with a run of 2 um at a space off the rule by margin
def e_cell(name, layer, margin):
    drawing = Drawing(name)
    pair(drawing, layer, 1.0, 4.0, E_RULE[layer] + margin, 2.0, start=1.0)
    return drawing


# A 12 um line and a narrow neighbour with a run of 12 um at a space off 0.6 um by margin
def f_cell(name, layer, margin):
    drawing = Drawing(name)
    pair(drawing, layer, 12.0, 14.0, 0.6 + margin, 12.0, start=1.0)
    return drawing


# A 6 um TopMetal2 line and a 2 um neighbour with a run of 55 um at a space off 5 um by margin
def top_cell(name, margin, inductor=False):
    drawing = Drawing(name)
    pair(drawing, "TopMetal2", 6.0, 60.0, 5.0 + margin, 55.0, start=2.5)
    if inductor:
        drawing.rect(IND, -10.0, -20.0, 70.0, 20.0)
    return drawing


# A line and a neighbour centred on it, for widths and runs around a threshold
def pair_cell(name, layer, width, space, run, length):
    drawing = Drawing(name)
    start = round((length - run) / 2 / STEP) * STEP
    pair(drawing, layer, width, length, space, run, start=start)
    return drawing


# Neighbours above and below a Metal2 line, 0.22 um and 0.23 um off it, the nearer one drawn first
def two_cell(name, nearer):
    drawing = Drawing(name)
    drawing.rect("Metal2", 0.0, -1.0, 4.0, 0.0)
    below = {"above": 0.23, "below": 0.22}[nearer]
    above = {"above": 0.22, "below": 0.23}[nearer]
    lines = {"above": (1.0, above, 3.0, above + 0.2), "below": (1.0, -1.0 - below - 0.2, 3.0, -1.0 - below)}
    for side in (nearer, "below" if nearer == "above" else "above"):
        drawing.rect("Metal2", *lines[side])
    return drawing


# Two wide Metal1 lines 0.2 um apart over a run of 2 um
def both_wide_cell(name):
    drawing = Drawing(name)
    pair(drawing, "Metal1", 1.0, 2.0, 0.2, 2.0, neighbour=1.0)
    return drawing


# A Metal5 neighbour that overlaps the wide line's length by 1.7 um, from x = 1.3 um to 3 um
def offset_cell(name):
    drawing = Drawing(name)
    pair(drawing, "Metal5", 1.0, 3.0, 0.3, 2.5, start=1.3)
    return drawing


# A 12 um Metal1 line, a 5 um line 0.22 um off it, and a 12 um line 0.18 um beyond that,
# 0.56 um from the wide line over a run of 12 um
def through_cell(name):
    drawing = Drawing(name)
    drawing.rect("Metal1", 0.0, -12.0, 14.0, 0.0)
    drawing.rect("Metal1", 4.5, 0.22, 9.5, 0.38)
    drawing.rect("Metal1", 1.0, 0.56, 13.0, 0.72)
    return drawing


# Every metal of the rules in one cell, each with its own margin
def layers_cell(name):
    drawing = Drawing(name)
    margins = {"Metal1": 0.03, "Metal2": -0.01, "Metal3": 0.02, "Metal4": 0.04, "Metal5": 0.05}
    for layer, margin in margins.items():
        pair(drawing, layer, 1.0, 4.0, E_RULE[layer] + margin, 2.0, start=1.0)
    pair(drawing, "TopMetal2", 6.0, 60.0, 5.5, 55.0, start=2.5)
    return drawing


def empty_cell(name):
    return Drawing(name)


def unknown_layer_cell(name):
    drawing = e_cell(name, "Metal1", STEP)
    drawing.rect(UNDEFINED, 0.0, 2.0, 1.0, 3.0)
    return drawing


def angled_cell(name):
    drawing = e_cell(name, "Metal2", STEP)
    points = [kdb.Point(0, 3000), kdb.Point(2000, 3000), kdb.Point(3000, 4000), kdb.Point(0, 4000)]
    drawing.add(METAL2, kdb.Polygon(points))
    return drawing


# Layer, the size varied and the sizes of a line pair whose width or run sits at a threshold
THRESHOLDS = {
    "metal1_width": ("Metal1", "width", {"width": 0.30, "space": 0.20, "run": 2.0, "length": 3.0}),
    "metal2_width": ("Metal2", "width", {"width": 0.39, "space": 0.22, "run": 2.0, "length": 3.0}),
    "metal1_ten_width": ("Metal1", "width", {"width": 10.0, "space": 0.5, "run": 12.0, "length": 14.0}),
    "topmetal2_width": ("TopMetal2", "width", {"width": 5.0, "space": 4.0, "run": 55.0, "length": 60.0}),
    "metal1_run": ("Metal1", "run", {"width": 1.0, "space": 0.20, "run": 1.0, "length": 3.0}),
    "metal4_run": ("Metal4", "run", {"width": 1.0, "space": 0.22, "run": 1.0, "length": 3.0}),
    "metal1_ten_run": ("Metal1", "run", {"width": 12.0, "space": 0.5, "run": 10.0, "length": 14.0}),
    "topmetal2_run": ("TopMetal2", "run", {"width": 6.0, "space": 4.0, "run": 50.0, "length": 60.0}),
}

# Case name, drawing function and its options
CASES = {}
for _layer in E_RULE:
    _short = _layer.lower()
    CASES[f"wide_spacing_{_short}_inside"] = (e_cell, {"layer": _layer, "margin": STEP})
    CASES[f"wide_spacing_{_short}_outside"] = (e_cell, {"layer": _layer, "margin": -STEP})
for _layer in ("Metal1", "Metal2"):
    CASES[f"wide_spacing_{_layer.lower()}_limit"] = (e_cell, {"layer": _layer, "margin": 0.0})
for _layer in ("Metal1", "Metal3"):
    _short = _layer.lower()
    CASES[f"wide_spacing_{_short}_ten_inside"] = (f_cell, {"layer": _layer, "margin": STEP})
    CASES[f"wide_spacing_{_short}_ten_outside"] = (f_cell, {"layer": _layer, "margin": -STEP})
for _name, (_layer, _varied, _sizes) in THRESHOLDS.items():
    for _suffix, _shift in (("below", -STEP), ("at", 0.0), ("above", STEP)):
        _options = dict(_sizes, layer=_layer)
        _options[_varied] = round(_sizes[_varied] + _shift, 3)
        CASES[f"wide_spacing_{_name}_{_suffix}"] = (pair_cell, _options)
CASES.update({
    "wide_spacing_topmetal2_inside": (top_cell, {"margin": STEP}),
    "wide_spacing_topmetal2_outside": (top_cell, {"margin": -STEP}),
    "wide_spacing_topmetal2_inductor": (top_cell, {"margin": -1.0, "inductor": True}),
    "wide_spacing_two_above_worse": (two_cell, {"nearer": "above"}),
    "wide_spacing_two_below_worse": (two_cell, {"nearer": "below"}),
    "wide_spacing_both_wide": (both_wide_cell, {}),
    "wide_spacing_offset": (offset_cell, {}),
    "wide_spacing_through": (through_cell, {}),
    "wide_spacing_layers": (layers_cell, {}),
    "wide_spacing_empty": (empty_cell, {}),
    "wide_spacing_unknown_layer": (unknown_layer_cell, {}),
    "wide_spacing_angled": (angled_cell, {}),
})


def write(folder, name):
    """Write a case's GDS into folder and return its path."""
    function, options = CASES[name]
    return function(name, **options).write(folder)


if __name__ == "__main__":
    sys.exit(write_layouts("wide_spacing_layouts", CASES, write, sys.argv[1:]))
