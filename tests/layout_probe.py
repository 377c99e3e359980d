# Layout probes for tests

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005
DBU = 0.001

# Kit layers, as sg13g2.lyp names them
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
IND = (27, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
MIM = (36, 0)
THICK_GATE_OX = (44, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_TEXT = (126, 25)
TOPMETAL2 = (134, 0)

# A datatype of Metal1 that sg13g2.lyp does not define
UNDEFINED = (8, 99)

# GDS files that no reader takes, by test id
UNREADABLE_GDS = {"empty": b"", "text": b"not a stream file\n" * 8, "truncated": b"\x00\x06\x00\x02\x02\x58\x00"}

# Kit layer files that no check reads, by test id: the text or None for no file, and the error
BAD_LAYER_FILES = {"missing": (None, "not read"), "garbled": ("<layer-properties><properties>", "not read")}


def grid(value):
    return round(value / GRID) * GRID


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def region(layout, layer):
    """The merged shapes of one layer under the top cell, empty where the layer is absent."""
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def ring_polygon(layout, layer):
    """The largest polygon of one layer, the ring of a ring cell."""
    polygons = list(region(layout, layer).each())
    assert polygons, f"no shape on layer {layer[0]}/{layer[1]}"
    return max(polygons, key=lambda polygon: polygon.bbox().area())


def hole_box(polygon):
    """The bounding box of a ring's one hole, in database units."""
    assert polygon.holes() == 1, f"ring has {polygon.holes()} hole(s)"
    return kdb.Polygon(list(polygon.each_point_hole(0))).bbox()


def labels(layout, layer):
    """The texts of one layer in the top cell, each with its place in um."""
    index = layout.find_layer(*layer)
    if index is None:
        return {}
    found = {}
    for shape in layout.top_cell().shapes(index).each():
        if shape.is_text():
            found[shape.text_string] = shape.text.trans.disp.to_dtype(layout.dbu)
    return found


def spot(layout, point):
    """A 2 nm square region around a point in um."""
    box = kdb.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001)
    return kdb.Region(box.to_itype(layout.dbu))


def reach(box):
    """The distance from a box's centre to its nearest side."""
    centre = box.center()
    return min(centre.x - box.left, box.right - centre.x, centre.y - box.bottom, box.top - centre.y)


def check_outer_size(name, layout, parameters):
    """Check a tie ring's outer box against its inner box and ring width."""
    box = ring_polygon(layout, ACTIV).bbox().to_dtype(layout.dbu)
    ring = parameters["ring"]
    x = parameters.get("x", 0)
    y = parameters.get("y", 0)

    # compare with the parameters, allowing for the 5 nm snap of each
    tolerance = 3 * GRID / 2 + 1e-6
    expected_width = parameters["width"] + 2 * ring
    expected_height = parameters["height"] + 2 * ring
    print(f"{name}: ring outer {box.width():.3f} x {box.height():.3f} um, "
          f"expected {expected_width:.3f} x {expected_height:.3f} um")
    assert box.width() == pytest.approx(expected_width, abs=tolerance)
    assert box.height() == pytest.approx(expected_height, abs=tolerance)
    assert box.left == pytest.approx(x - ring, abs=2 * GRID + 1e-6)
    assert box.bottom == pytest.approx(y - ring, abs=2 * GRID + 1e-6)

    # check that the snapped sizes add up exactly
    snapped_width = grid(parameters["width"]) + 2 * grid(ring)
    snapped_height = grid(parameters["height"]) + 2 * grid(ring)
    assert box.width() == pytest.approx(snapped_width, abs=1e-6)
    assert box.height() == pytest.approx(snapped_height, abs=1e-6)


def check_ring_loops(name, layout, parameters):
    """Check a tie ring is one loop around its inner box, and return the ring and its hole in um."""

    # check the diffusion and the metal1 each form one loop with one hole
    for layer in (ACTIV, METAL1):
        ring = ring_polygon(layout, layer)
        print(f"{name}: layer {layer[0]}/{layer[1]} ring has {ring.holes()} hole(s)")
        assert ring.holes() == 1

    # check the hole is the inner box
    ring = ring_polygon(layout, ACTIV)
    hole = hole_box(ring).to_dtype(layout.dbu)
    print(f"{name}: hole {hole.width():.3f} x {hole.height():.3f} um")
    assert hole.width() == pytest.approx(grid(parameters["width"]), abs=1e-6)
    assert hole.height() == pytest.approx(grid(parameters["height"]), abs=1e-6)
    return ring, hole


def check_ports_on_metal1(name, layout, parameters, net):
    """Check a tie ring's labels, that each sits on metal1 and that the net's is below the inner box."""
    expected = {net, "d", "g", "s"} if "device" in parameters else {net}

    # check the labels and that each sits on metal1
    found = labels(layout, METAL1_TEXT)
    print(f"{name}: labels {sorted(found)}")
    assert set(found) == expected
    metal = region(layout, METAL1)
    for text, point in found.items():
        assert not (metal & spot(layout, point)).is_empty(), text

    # check the net label is on the ring, below the inner box
    assert found[net].y < parameters.get("y", 0)


def check_sweep_ring(cell, layout, parameters):
    """Check the outer size of a sweep instance's tie ring."""
    box = ring_polygon(layout, ACTIV).bbox().to_dtype(layout.dbu)
    print(f"{cell}: ring outer {box.width():.3f} x {box.height():.3f} um")
    assert box.width() == pytest.approx(parameters["width"] + 2 * parameters["ring"])
    assert box.height() == pytest.approx(parameters["height"] + 2 * parameters["ring"])


# Test layouts

def box(x1, y1, x2, y2):
    return kdb.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


class Drawing:
    """One top cell, drawn in um on the 1 nm database grid."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def add(self, layer, shape):
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def rect(self, layer, x1, y1, x2, y2):
        self.add(layer, box(x1, y1, x2, y2))

    def label(self, text, x, y):
        self.add(METAL1_TEXT, kdb.Text(text, kdb.Trans(kdb.Point(round(x / DBU), round(y / DBU)))))

    def write(self, folder):
        path = Path(folder) / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def write_layouts(script, cases, write, argv):
    """Command line of a layout script: write the named cases, or all, into a folder, and return the exit code."""
    if not argv:
        print(f"usage: {script}.py FOLDER [CASE ...]")
        return 1
    folder = Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    for name in argv[1:] or cases:
        if name not in cases:
            print(f"{script}: no case named '{name}'")
            return 1
        print(f"{script}: wrote {write(folder, name)}", flush=True)
    return 0


def write_cases(folder, script, kind):
    """Write every case of a layout script's module into folder."""
    for name in script.CASES:
        script.write(folder, name)
    print(f"wrote {len(script.CASES)} {kind} cases into {folder}", flush=True)
    return folder


def layer_file(folder, text):
    """A kit layer file in folder that holds text, or a path to no file when text is None."""
    path = Path(folder) / "sg13g2.lyp"
    if text is not None:
        path.write_text(text)
    return path


# Check runs

def run_check(check, *arguments):
    """Run checks/CHECK.py from the repository root and print its output."""
    result = subprocess.run([sys.executable, str(ROOT / "checks" / f"{check}.py"), *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout + result.stderr, flush=True)
    return result


def check_exit(result, code, *texts):
    """Check a check run's exit code and that its output holds each text."""
    assert result.returncode == code, f"exit {result.returncode}, not {code}"
    for text in texts:
        assert text in result.stdout, f"'{text}' is not in the output"
