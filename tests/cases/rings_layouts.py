# Ring and dummy test layouts

import sys
from pathlib import Path

import klayout.db as kdb

# Put tests/ on the path, since this file also runs as a script from tests/cases.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout_probe import (ACTIV, CONT, DBU, GATPOLY, METAL1, NWELL, PSD, THICK_GATE_OX, Drawing, box,  # noqa: E402
                          write_layouts)

# Row and ring sizes in um
PITCH = 1.0
LENGTH = 0.45
WIDTH = 1.0
RING = 0.5
INNER = (-4.5, -2.0, 4.5, 2.0)
TWO_ROWS_INNER = (-4.5, -3.0, 4.5, 3.0)
NMOS_PARAMETERS = "hv_switch {type nmos w 1.0 l 0.45 fingers 2 dummies 2 ring 1}"
PMOS_PARAMETERS = "hv_switch {type pmos w 1.0 l 0.45 fingers 2 dummies 2 ring 1}"


def row(drawing, kind, y0, fingers=2, dummies=2, missing=(), on_gate=()):
    """A finger row centred on (0, y0): dummies tied to the outer diffusion, gates on a bar labelled g.

    The stripes whose indices are in `missing` are not drawn, which is how a case loses a dummy.
    """
    count = fingers + 2 * dummies
    centres = [(k - (count - 1) / 2) * PITCH for k in range(count)]
    real = [k for k in range(count) if dummies <= k < dummies + fingers or k in on_gate]
    half = LENGTH / 2

    # draw the diffusion, its implant and the thick oxide
    left = centres[0] - PITCH / 2 - 0.225
    right = centres[-1] + PITCH / 2 + 0.225
    drawing.rect(ACTIV, left, y0 - WIDTH / 2, right, y0 + WIDTH / 2)
    if kind == "pmos":
        drawing.rect(PSD, left - 0.1, y0 - WIDTH / 2 - 0.1, right + 0.1, y0 + WIDTH / 2 + 0.1)
    drawing.rect(THICK_GATE_OX, left - 0.3, y0 - 1.2, right + 0.3, y0 + 1.2)

    # draw the stripes, gates contacted at the top and dummies at the bottom
    for k, x in enumerate(centres):
        if k in missing:
            continue
        drawing.rect(GATPOLY, x - half, y0 - 0.68, x + half, y0 + 0.68)
        if k in real:
            drawing.rect(GATPOLY, x - half, y0 + 0.68, x + half, y0 + 0.9)
            drawing.rect(CONT, x - 0.08, y0 + 0.7, x + 0.08, y0 + 0.86)
        else:
            drawing.rect(GATPOLY, x - half, y0 - 0.9, x + half, y0 - 0.68)
            drawing.rect(CONT, x - 0.08, y0 - 0.86, x + 0.08, y0 - 0.7)

    # contact the diffusion strips
    for x in [centres[0] - PITCH / 2] + [centre + PITCH / 2 for centre in centres]:
        drawing.rect(METAL1, x - 0.14, y0 - 0.4, x + 0.14, y0 + 0.4)
        drawing.rect(CONT, x - 0.08, y0 - 0.08, x + 0.08, y0 + 0.08)

    # join the gates on the bar of port g
    first = centres[min(real)]
    last = centres[max(real)]
    drawing.rect(METAL1, first - 0.3, y0 + 0.66, last + 0.3, y0 + 0.96)
    drawing.label("g", (first + last) / 2, y0 + 0.81)

    # tie each end's dummies to the outer diffusion strip
    if dummies:
        for outer, inner in ((centres[0] - PITCH / 2, centres[dummies - 1] + 0.3),
                             (centres[-1] + PITCH / 2, centres[-dummies] - 0.3)):
            drawing.rect(METAL1, min(outer - 0.14, inner), y0 - 0.96, max(outer + 0.14, inner), y0 - 0.66)
            drawing.rect(METAL1, outer - 0.14, y0 - 0.96, outer + 0.14, y0 - 0.4)
            drawing.label("s", outer, y0 - 0.81)


def side_widths(widths=None):
    return dict({"bottom": RING, "top": RING, "left": RING, "right": RING}, **(widths or {}))


def ring(drawing, kind, inner=INNER, widths=None, gaps=(), bridge=False, implant_gap=None, kiss=False,
         well="full"):
    """A tie ring of four abutting sides around an inner box, with cuts where asked."""
    x1, y1, x2, y2 = inner
    width = side_widths(widths)
    bottom, top, left, right = (width[side] for side in ("bottom", "top", "left", "right"))
    sides = [box(x1 - left, y1 - bottom, x2 if kiss else x2 + right, y1),
             box(x1 - left, y2, x2 + right, y2 + top),
             box(x1 - left, y1, x1, y2),
             box(x2, y1, x2 + right, y2)]
    cuts = kdb.Region()
    for gap in gaps:
        cuts.insert(box(*gap))

    # Draw each side as its own shapes, so that sides which only touch at a
    # corner stay apart in the GDS as they were drawn.
    diffusion = kdb.Region()
    for side in sides:
        pieces = kdb.Region(side) - cuts
        diffusion += pieces
        for polygon in pieces.each():
            drawing.add(ACTIV, polygon)
            if not bridge:
                drawing.add(METAL1, polygon)
        if bridge:
            drawing.add(METAL1, side)
    band = kdb.Region(sides)

    # implant the tie
    if kind == "ptap":
        implant = diffusion.sized(round(0.03 / DBU))
        if implant_gap is not None:
            implant -= kdb.Region(box(*implant_gap))
        for polygon in implant.each():
            drawing.add(PSD, polygon)
    elif well == "full":
        drawing.rect(NWELL, x1 - left - 0.62, y1 - bottom - 0.62, x2 + right + 0.62, y2 + top + 0.62)
    else:
        for polygon in band.merged().sized(round(0.3 / DBU)).each():
            drawing.add(NWELL, polygon)

    # contact the sides along their middle, away from the cuts
    spots = kdb.Region()
    for polygon in band.merged().each():
        outline = polygon.bbox()
        for k in range(int(outline.width() * DBU / 0.5) + 1):
            for j in range(int(outline.height() * DBU / 0.5) + 1):
                x = outline.left * DBU + 0.17 + 0.5 * k
                y = outline.bottom * DBU + 0.17 + 0.5 * j
                spots.insert(box(x, y, x + 0.16, y + 0.16))
    for polygon in (spots & diffusion.sized(round(-0.07 / DBU))).each():
        if polygon.area() == round(0.16 / DBU) ** 2:
            drawing.add(CONT, polygon)
    drawing.label("b", x1, y1 - bottom / 2)


def side_gap(side, start, end, inner=INNER, widths=None):
    """A cut across one side of the ring, from start to end along that side."""
    x1, y1, x2, y2 = inner
    width = side_widths(widths)
    return {
        "bottom": (start, y1 - width["bottom"], end, y1),
        "top": (start, y2, end, y2 + width["top"]),
        "left": (x1 - width["left"], start, x1, end),
        "right": (x2, start, x2 + width["right"], end),
    }[side]


def centre(gap):
    return ((gap[0] + gap[2]) / 2, (gap[1] + gap[3]) / 2)


# Sides wider than the others, on either side of a cut in the bottom
WIDE_BOTTOM = {"bottom": 1.0}
WIDE_TOP = {"top": 1.0}

# Cuts made by the cases, and where the check must place them: side and centre in um
GAPS = {
    "rings_gap_step": ("bottom", side_gap("bottom", 0.300, 0.305)),
    "rings_gap_bottom": ("bottom", side_gap("bottom", 1.0, 1.2)),
    "rings_gap_top": ("top", side_gap("top", -2.0, -1.8)),
    "rings_gap_left": ("left", side_gap("left", 0.3, 0.5)),
    "rings_gap_right": ("right", side_gap("right", -1.2, -1.0)),
    "rings_metal_bridge": ("right", side_gap("right", 0.0, 0.4)),
    "rings_pmos_gap": ("left", side_gap("left", -1.0, -0.6)),
    "rings_bare_gap": ("top", side_gap("top", 3.0, 3.5)),
    "rings_wide_bottom_gap": ("bottom", side_gap("bottom", -3.0, -2.6, widths=WIDE_BOTTOM)),
    "rings_wide_top_gap": ("bottom", side_gap("bottom", -3.0, -2.6, widths=WIDE_TOP)),
}
IMPLANT_GAP = (2.0, INNER[3] - 1.0, 2.4, INNER[3] + RING + 1.0)
EXPECTED_GAPS = {name: (side, centre(gap)) for name, (side, gap) in GAPS.items()}
EXPECTED_GAPS["rings_implant_gap"] = ("top", (2.2, INNER[3] + RING / 2))
EXPECTED_GAPS["rings_corner_touch"] = ("bottom right corner", (INNER[2] + RING / 2, INNER[1] - RING / 2))


def nmos_cell(name, gaps=(), **ring_options):
    drawing = Drawing(name)
    row(drawing, "nmos", 0.0)
    ring(drawing, "ptap", gaps=gaps, **ring_options)
    return drawing, NMOS_PARAMETERS


def gap_cell(name):
    side, gap = GAPS[name]
    return nmos_cell(name, gaps=[gap], bridge=name == "rings_metal_bridge")


def wide_cell(name, widths):
    return nmos_cell(name, gaps=[GAPS[name][1]], widths=widths)


def pmos_cell(name, gaps=()):
    drawing = Drawing(name)
    row(drawing, "pmos", 0.0)
    ring(drawing, "ntap", gaps=gaps)
    return drawing, PMOS_PARAMETERS


def bare_cell(name, gaps=()):
    drawing = Drawing(name)
    ring(drawing, "ptap", gaps=gaps)
    return drawing, "ptap_ring {width 9.0 height 4.0 ring 0.5}"


def row_cell(name, dummies_parameter=2, **row_options):
    drawing = Drawing(name)
    row(drawing, "nmos", 0.0, **row_options)
    ring(drawing, "ptap")
    return drawing, NMOS_PARAMETERS.replace("dummies 2", f"dummies {dummies_parameter}")


def two_row_cell(name, top_missing=(), bottom_missing=()):
    drawing = Drawing(name)
    row(drawing, "nmos", 1.5, missing=top_missing)
    row(drawing, "nmos", -1.5, missing=bottom_missing)
    ring(drawing, "ptap", inner=TWO_ROWS_INNER)
    return drawing, NMOS_PARAMETERS


def outside_cell(name):
    drawing = Drawing(name)
    row(drawing, "nmos", 0.0)
    row(drawing, "nmos", INNER[3] + RING + 1.5)
    ring(drawing, "ptap")
    return drawing, NMOS_PARAMETERS


def no_ring_cell(name):
    drawing = Drawing(name)
    row(drawing, "nmos", 0.0)
    return drawing, NMOS_PARAMETERS


def wrong_tie_cell(name):
    drawing = Drawing(name)
    row(drawing, "nmos", 0.0)
    ring(drawing, "ntap", well="frame")
    return drawing, NMOS_PARAMETERS


# Case name, drawing function and its options
CASES = {
    "rings_closed": (nmos_cell, {}),
    "rings_pmos_closed": (pmos_cell, {}),
    "rings_bare_closed": (bare_cell, {}),
    "rings_gap_step": (gap_cell, {}),
    "rings_gap_bottom": (gap_cell, {}),
    "rings_gap_top": (gap_cell, {}),
    "rings_gap_left": (gap_cell, {}),
    "rings_gap_right": (gap_cell, {}),
    "rings_metal_bridge": (gap_cell, {}),
    "rings_pmos_gap": (pmos_cell, {"gaps": [GAPS["rings_pmos_gap"][1]]}),
    "rings_bare_gap": (bare_cell, {"gaps": [GAPS["rings_bare_gap"][1]]}),
    "rings_wide_bottom_gap": (wide_cell, {"widths": WIDE_BOTTOM}),
    "rings_wide_top_gap": (wide_cell, {"widths": WIDE_TOP}),
    "rings_implant_gap": (nmos_cell, {"implant_gap": IMPLANT_GAP}),
    "rings_corner_touch": (nmos_cell, {"kiss": True}),
    "rings_no_ring": (no_ring_cell, {}),
    "rings_wrong_tie": (wrong_tie_cell, {}),
    "rings_gate_outside": (outside_cell, {}),
    "rings_dummy_left": (row_cell, {"missing": (0,)}),
    "rings_dummy_right": (row_cell, {"missing": (5,)}),
    "rings_dummy_on_gate": (row_cell, {"on_gate": (0,)}),
    "rings_dummy_extra": (row_cell, {"dummies_parameter": 1}),
    "rings_dummy_one_fewer": (row_cell, {"dummies_parameter": 3}),
    "rings_rows_top_short": (two_row_cell, {"top_missing": (0,)}),
    "rings_rows_bottom_short": (two_row_cell, {"bottom_missing": (0,)}),
}


def write(folder, name):
    """Write a case's GDS and parameter file into folder, and return the GDS path."""
    function, options = CASES[name]
    drawing, parameters = function(name, **options)
    (Path(folder) / f"{name}.params").write_text(parameters + "\n")
    return drawing.write(folder)


if __name__ == "__main__":
    sys.exit(write_layouts("rings_layouts", CASES, write, sys.argv[1:]))
