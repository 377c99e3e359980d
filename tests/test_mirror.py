# mirror generator tests

import pytest

import klayout.db as klayout_db

from layout_probe import (ACTIV, CONT, GATPOLY, GRID, METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, VIA1, hole_box,
                          labels, read, region)
from primitive_runs import (CASES, ROOT, case_parameters, check_draw_refused, check_netlist_refused, check_refused,
                            draw, draw_each, netlist as write_netlist)

GOOD = ["mirror_n1", "mirror_n2", "mirror_n3", "mirror_p1", "mirror_p2", "mirror_p3"]
REFUSED = {
    "mirror_ratio_zero": "ratio 0 is below the minimum 1",
    "mirror_ratio_fraction": "ratio '1.5' is not an integer",
    "mirror_narrow": "w 0.29 is below the minimum 0.30",
    "mirror_n_short": "l 0.44 is below the minimum 0.45",
    "mirror_p_short": "l 0.39 is below the minimum 0.40",
    "mirror_off_grid": "w 1.005 is not a multiple of 0.01 um",
    "mirror_dummies_negative": "dummies -1 is below the minimum 0",
    "mirror_ring_two": "ring '2' is not 0 or 1",
    "mirror_nokit": "type 'nokit_nmos' is not nmos or pmos",
    "mirror_no_ratio": "missing parameter 'ratio'",
    "mirror_wide_word": "w 'wide' is not a number",
    "mirror_unknown_key": "unknown parameter 'fingers'",
}
GARBLED = "mirror_garbled"

# Sweep instances at the rated lengths: type, ratio, unit width, length
SWEEP = {
    "mirror_n1x4": ("nmos", 4, 2.0, 0.6),
    "mirror_p1x2": ("pmos", 2, 2.0, 0.5),
    "mirror_p1x3": ("pmos", 3, 1.0, 0.5),
}
RATED = {"nmos": 0.6, "pmos": 0.5}


def build(cell, params, out):
    return draw(out, cell, "mirror", params)


def netlist(cell, params=None):
    return write_netlist(ROOT, cell, "mirror", params)


def size(value):
    return f"{round(value, 6):g}u"


def expected_netlist(cell, kind, ratio, width, length):
    model = f"sg13_hv_{kind}"
    return [
        f".subckt {cell} din dout s b",
        f"XMR din din s b {model} w={size(2 * width)} l={size(length)} ng=2 m=1",
        f"XMO dout din s b {model} w={size(2 * ratio * width)} l={size(length)} ng={2 * ratio} m=1",
        f".ends {cell}",
    ]


class Connectivity:
    """Nets of a drawn mirror, traced from diffusion and poly up to Metal2."""

    def __init__(self, path):
        self.layout = read(path)
        self.top = self.layout.top_cell()
        self.dbu = self.layout.dbu

        # trace the wiring layers
        shapes = klayout_db.RecursiveShapeIterator(self.layout, self.top, [])
        self.l2n = klayout_db.LayoutToNetlist(shapes)
        layer = {key: self.l2n.make_polygon_layer(self.layout.layer(*key), f"layer{key[0]}")
                 for key in (ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2)}
        self.diffusion = layer[ACTIV] - layer[GATPOLY]
        self.l2n.register(self.diffusion, "diffusion")
        self.poly = layer[GATPOLY]
        self.metal = {METAL1: layer[METAL1], METAL2: layer[METAL2]}
        for conductor in (self.diffusion, self.poly, layer[METAL1], layer[METAL2]):
            self.l2n.connect(conductor)
        for lower, upper in ((self.diffusion, layer[CONT]), (self.poly, layer[CONT]),
                             (layer[CONT], layer[METAL1]), (layer[METAL1], layer[VIA1]),
                             (layer[VIA1], layer[METAL2])):
            self.l2n.connect(lower, upper)
        self.l2n.extract_netlist()

        # find each label's net
        self.labels = {}
        for metal, text in ((METAL1, METAL1_TEXT), (METAL2, METAL2_TEXT)):
            for name, point in labels(self.layout, text).items():
                self.labels[name] = self.net(self.metal[metal], point.x, point.y)

    def net(self, layer, x, y):
        found = self.l2n.probe_net(layer, klayout_db.DPoint(x, y))
        return None if found is None else found.cluster_id

    def gates(self):
        """Each gate over active, left to right, with its poly net and the nets beside it."""
        found = []
        for gate in (region(self.layout, GATPOLY) & region(self.layout, ACTIV)).each():
            box = gate.bbox().to_dtype(self.dbu)
            middle = box.center().y
            found.append({
                "box": box,
                "x": box.center().x,
                "gate": self.net(self.poly, box.center().x, middle),
                "left": self.net(self.diffusion, box.left - 0.02, middle),
                "right": self.net(self.diffusion, box.right + 0.02, middle),
            })
        return sorted(found, key=lambda gate: gate["x"])


def classify(gate, nets):
    """Name a gate reference, output or dummy, or give what it is tied to."""
    sides = {gate["left"], gate["right"]}
    if gate["gate"] == nets["din"] and sides == {nets["din"], nets["s"]}:
        return "reference"
    if gate["gate"] == nets["din"] and sides == {nets["dout"], nets["s"]}:
        return "output"
    if sides == {gate["gate"]} and gate["gate"] is not None:
        return "dummy"
    return f"unexpected gate {gate['gate']} between {gate['left']} and {gate['right']}"


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    """Each good case's traced GDS, drawn once for the module."""
    out = tmp_path_factory.mktemp("mirror")
    drawn = draw_each(out, "mirror", {case: CASES / f"{case}.params" for case in GOOD})
    return {case: Connectivity(path) for case, path in drawn.items()}


@pytest.mark.parametrize("case", GOOD)
def test_ports_and_diode(case, layouts):
    nets = layouts[case].labels
    print(f"{case}: labels {sorted(nets)}", flush=True)
    assert sorted(nets) == ["b", "din", "dout", "g", "s"]

    # check the gate label sits on din and the ports on four nets
    assert None not in nets.values()
    assert nets["g"] == nets["din"]
    assert len({nets[name] for name in ("din", "dout", "s", "b")}) == 4


@pytest.mark.parametrize("case", GOOD)
def test_fingers_and_dummies(case, layouts):
    p = case_parameters(case, "mirror")
    ratio = int(p["ratio"])
    dummies = int(p["dummies"])
    traced = layouts[case]
    gates = traced.gates()
    roles = [classify(gate, traced.labels) for gate in gates]
    print(f"{case}: {' '.join(roles)}", flush=True)

    # count the gates and check each one's size
    assert len(gates) == 2 * (ratio + 1) + 2 * dummies
    for gate in gates:
        assert gate["box"].height() == pytest.approx(float(p["w"]), abs=1e-4)
        assert gate["box"].width() == pytest.approx(float(p["l"]), abs=1e-4)

    # check the roles: dummies at both ends only, two reference and 2N output fingers
    assert roles[:dummies] == ["dummy"] * dummies
    assert roles[len(roles) - dummies:] == ["dummy"] * dummies
    inner = roles[dummies:len(roles) - dummies]
    assert "dummy" not in inner
    assert inner.count("reference") == 2
    assert inner.count("output") == 2 * ratio
    assert len(inner) == 2 * (ratio + 1)


@pytest.mark.parametrize("case", GOOD)
def test_common_centroid(case, layouts):
    traced = layouts[case]
    gates = traced.gates()
    roles = [classify(gate, traced.labels) for gate in gates]
    reference = [gate["x"] for gate, role in zip(gates, roles) if role == "reference"]
    output = [gate["x"] for gate, role in zip(gates, roles) if role == "output"]
    assert reference and output, f"roles {roles}"
    reference_centroid = sum(reference) / len(reference)
    output_centroid = sum(output) / len(output)
    print(f"{case}: reference centroid {reference_centroid:.4f} um, output {output_centroid:.4f} um",
          flush=True)
    assert abs(reference_centroid - output_centroid) <= GRID + 1e-9

    # check the reference takes the middle of the row
    row_middle = (gates[0]["x"] + gates[-1]["x"]) / 2
    assert abs(reference_centroid - row_middle) <= GRID + 1e-9


@pytest.mark.parametrize("case", GOOD)
def test_tie_ring(case, layouts):
    p = case_parameters(case, "mirror")
    traced = layouts[case]
    active = region(traced.layout, ACTIV)
    loops = [polygon for polygon in active.each() if polygon.holes() == 1]
    print(f"{case}: ring {p['ring']}, {len(loops)} closed loop(s) of active", flush=True)
    if p["ring"] == "0":
        assert loops == []
        return

    # check one loop encloses every gate
    assert len(loops) == 1
    hole = hole_box(loops[0])
    gates = (region(traced.layout, GATPOLY) & active).bbox()
    assert hole.contains(gates.p1) and hole.contains(gates.p2)


@pytest.mark.parametrize("case", GOOD)
def test_netlist_lines(case):
    p = case_parameters(case, "mirror")
    result = netlist(case, CASES / f"{case}.params")
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    print("\n".join(lines), flush=True)
    assert lines == expected_netlist(case, p["type"], int(p["ratio"]), float(p["w"]), float(p["l"]))


@pytest.mark.parametrize("cell", sorted(SWEEP))
def test_sweep_netlists(cell):
    kind, ratio, width, length = SWEEP[cell]
    assert length >= RATED[kind]
    result = netlist(cell)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    print("\n".join(lines), flush=True)
    assert lines == expected_netlist(cell, kind, ratio, width, length)


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_build_refuses(case, tmp_path):
    result = build(case, CASES / f"{case}.params", tmp_path)
    check_draw_refused(f"{case}:", result, f"mirror: {REFUSED[case]}", tmp_path / f"{case}.gds")


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_netlist_refuses(case):
    result = netlist(case, CASES / f"{case}.params")
    check_netlist_refused(f"{case}:", result, f"mirror: {REFUSED[case]}")


def test_garbled_file_refused(tmp_path):
    path = CASES / f"{GARBLED}.params"
    message = f"{path} does not hold a generator and one parameter dict"

    # check both the drawing and the netlist refuse it
    for run in (lambda: build(GARBLED, path, tmp_path), lambda: netlist(GARBLED, path)):
        check_refused(f"{GARBLED}:", run(), message)
    assert not (tmp_path / f"{GARBLED}.gds").exists()
