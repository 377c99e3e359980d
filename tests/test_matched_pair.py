# matched_pair generator tests

import statistics

import pytest

import klayout.db as klayout_db

from layout_probe import (ACTIV, CONT, GATPOLY, GRID, METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, METAL3,
                          METAL3_TEXT, NWELL, VIA1, VIA2, hole_box, labels, read, region)
from primitive_runs import (CASES, ROOT, case_parameters, check_draw_refused, check_netlist_refused, draw,
                            draw_each, microns, netlist as write_netlist)

LABELS = {METAL1_TEXT: "Metal1", METAL2_TEXT: "Metal2", METAL3_TEXT: "Metal3"}
PORTS = {"da": "Metal2", "db": "Metal2", "ga": "Metal1", "gb": "Metal1", "s": "Metal3", "b": "Metal1"}
DEVICE_OF_NET = {"ga": "A", "gb": "B", "s": "D"}

# Finger order left to right, D for a dummy
GOOD = {
    "matched_pair_n_id2": "DAABBD",
    "matched_pair_n_cc8": "DDAABBBBAAAABBBBAADD",
    "matched_pair_p_id6": "DAABBAABBAABBD",
    "matched_pair_p_cc4": "AABBBBAA",
}
SWEEP = {
    "matched_pair_n_cc": ("nmos", 2.0, 0.6, 4, "common_centroid", "DAABBBBAAD"),
    "matched_pair_p_id": ("pmos", 2.0, 0.5, 2, "interdigitated", "DAABBD"),
    "matched_pair_p_cc8": ("pmos", 1.0, 0.5, 8, "common_centroid", "DDAABBBBAAAABBBBAADD"),
}
REFUSED = {
    "matched_pair_narrow": "w 0.29 is below the minimum 0.30",
    "matched_pair_n_short": "l 0.44 is below the minimum 0.45",
    "matched_pair_p_short": "l 0.39 is below the minimum 0.40",
    "matched_pair_fine_length": "l 0.605 is not a multiple of 0.01 um",
    "matched_pair_one_finger": "fingers 1 is below the minimum 2",
    "matched_pair_odd_fingers": "fingers 3 is not even",
    "matched_pair_cc_two": "fingers 2 is not a multiple of 4 for common_centroid",
    "matched_pair_cc_six": "fingers 6 is not a multiple of 4 for common_centroid",
    "matched_pair_unknown_pattern": "pattern 'mirrored' is not interdigitated or common_centroid",
    "matched_pair_no_pattern": "missing parameter 'pattern'",
    "matched_pair_negative_dummies": "dummies -1 is below the minimum 0",
    "matched_pair_ring_two": "ring '2' is not 0 or 1",
    "matched_pair_nokit": "type 'nokit_nmos' is not nmos or pmos",
    "matched_pair_no_width": "missing parameter 'w'",
    "matched_pair_text_fingers": "fingers 'four' is not an integer",
    "matched_pair_unknown_key": "unknown parameter 'finger'",
    "matched_pair_odd_dict": "parameters must be a dict of key and value",
}
GARBLED = {"matched_pair_garbled": "does not hold a generator and one parameter dict"}
MESSAGES = {case: f"matched_pair: {message}" for case, message in REFUSED.items()} | GARBLED


def build(cell, params, out):
    return draw(out, cell, "matched_pair", params)


def netlist(cell, params=None):
    return write_netlist(ROOT, cell, "matched_pair", params)


def expected_strips(order):
    """The net of each diffusion strip, left to right, for a finger order."""
    nets = ["s"] * (len(order) + 1)
    active = [index for index, device in enumerate(order) if device != "D"]
    for left, right in zip(active[::2], active[1::2]):
        assert right == left + 1 and order[left] == order[right], order
        nets[right] = "d" + order[left].lower()
    return nets


class Drawn:
    """The gates, strips, labels and ties of one drawn pair, from its GDS."""

    def __init__(self, path):
        self.layout = read(path)
        self.top = self.layout.top_cell()
        self.dbu = self.layout.dbu

        # find the gates, left to right
        gates = region(self.layout, GATPOLY) & region(self.layout, ACTIV)
        self.gates = sorted((gate.bbox() for gate in gates.each()), key=lambda box: box.center().x)
        assert self.gates, f"{path}: no gate over active"

        # extract the nets, with the strips cut apart by the gates
        l2n = klayout_db.LayoutToNetlist(klayout_db.RecursiveShapeIterator(self.layout, self.top, []))
        layers = {}
        for name, layer in (("active", ACTIV), ("poly", GATPOLY), ("contact", CONT),
                            ("metal1", METAL1), ("via1", VIA1), ("metal2", METAL2),
                            ("via2", VIA2), ("metal3", METAL3)):
            layers[name] = l2n.make_polygon_layer(self.layout.layer(*layer), name)
        diffusion = layers["active"] - layers["poly"]
        l2n.register(diffusion, "diffusion")
        stack = [diffusion] + [layers[name] for name in ("contact", "metal1", "via1", "metal2", "via2", "metal3")]
        for layer in stack + [layers["poly"]]:
            l2n.connect(layer)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        l2n.connect(layers["poly"], layers["contact"])
        for (number, purpose), metal in zip(LABELS, ("metal1", "metal2", "metal3")):
            text = l2n.make_text_layer(self.layout.layer(number, purpose), f"text{number}")
            l2n.connect(layers[metal], text)
        l2n.extract_netlist()
        self.l2n = l2n
        self.poly = layers["poly"]
        self.diffusion = diffusion

    def net_at(self, layer, x, y):
        net = self.l2n.probe_net(layer, klayout_db.DPoint(x * self.dbu, y * self.dbu))
        return net.name if net is not None and net.name else None

    def order(self):
        """The device of each gate, A, B or D, from the net of its poly."""
        nets = [self.net_at(self.poly, box.center().x, box.center().y) for box in self.gates]
        return "".join(DEVICE_OF_NET.get(net, "?") for net in nets)

    def pitch(self):
        centres = [box.center().x for box in self.gates]
        return statistics.median(b - a for a, b in zip(centres, centres[1:])) * self.dbu

    def strips(self):
        """The net of each diffusion strip, probed halfway between gates."""
        centres = [box.center().x for box in self.gates]
        half = self.pitch() / self.dbu / 2
        points = [centres[0] - half] + [(a + b) / 2 for a, b in zip(centres, centres[1:])] + [centres[-1] + half]
        y = self.gates[0].center().y
        return [self.net_at(self.diffusion, x, y) for x in points]

    def centroid(self, device):
        order = self.order()
        centres = [box.center().x * self.dbu for box, owner in zip(self.gates, order) if owner == device]
        return statistics.mean(centres)

    def labels(self):
        return {text: name for layer, name in LABELS.items() for text in labels(self.layout, layer)}

    def gate_box(self):
        box = klayout_db.Box()
        for gate in self.gates:
            box += gate
        return box


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    """Each good case's GDS, drawn once for the module."""
    out = tmp_path_factory.mktemp("matched_pair")
    drawn = draw_each(out, "matched_pair", {case: CASES / f"{case}.params" for case in GOOD})
    return {case: Drawn(path) for case, path in drawn.items()}


def check_pattern(name, drawn, order, pattern):
    """Check the finger order, the strips and the centroids of one pair."""
    found = drawn.order()
    print(f"{name}: fingers {found}, expected {order}", flush=True)
    assert found == order

    # check each drain strip sits between two fingers of its device
    strips = drawn.strips()
    print(f"{name}: strips {' '.join(str(net) for net in strips)}", flush=True)
    assert strips == expected_strips(order)

    # check the centroids against the unit pitch of two fingers
    offset = drawn.centroid("B") - drawn.centroid("A")
    unit = 2 * drawn.pitch()
    print(f"{name}: centroid of B minus A {offset:.4f} um, unit pitch {unit:.4f} um", flush=True)
    if pattern == "common_centroid":
        assert abs(offset) <= GRID
    else:
        assert abs(offset - unit) <= GRID


@pytest.mark.parametrize("case", sorted(GOOD))
def test_finger_order(case, layouts):
    check_pattern(case, layouts[case], GOOD[case], case_parameters(case, "matched_pair")["pattern"])


@pytest.mark.parametrize("case", sorted(GOOD))
def test_gate_sizes(case, layouts):
    p = case_parameters(case, "matched_pair")
    drawn = layouts[case]
    expected = 2 * int(p["fingers"]) + 2 * int(p["dummies"])
    print(f"{case}: {len(drawn.gates)} gates over active, {expected} expected", flush=True)
    assert len(drawn.gates) == expected
    for gate in drawn.gates:
        assert gate.height() * drawn.dbu == pytest.approx(float(p["w"]), abs=1e-4)
        assert gate.width() * drawn.dbu == pytest.approx(float(p["l"]), abs=1e-4)


@pytest.mark.parametrize("case", sorted(GOOD))
def test_ports(case, layouts):
    found = layouts[case].labels()
    print(f"{case}: ports {sorted(found.items())}", flush=True)
    assert found == PORTS


@pytest.mark.parametrize("case", sorted(GOOD))
def test_tie(case, layouts):
    p = case_parameters(case, "matched_pair")
    drawn = layouts[case]
    gates = drawn.gate_box()

    # find the tie diffusion apart from the fingers' own
    active = region(drawn.layout, ACTIV)
    ties = [polygon for polygon in active.each() if not polygon.bbox().overlaps(gates)]
    loops = [polygon for polygon in active.each() if polygon.holes() > 0]
    print(f"{case}: ring {p['ring']}, {len(ties)} tie piece(s) apart, {len(loops)} loop(s)", flush=True)
    if p["ring"] == "1":
        assert len(loops) == 1 and loops[0].holes() == 1
        hole = hole_box(loops[0])
        assert hole.contains(gates.p1) and hole.contains(gates.p2)
    else:
        assert loops == []
        assert len(ties) == 1 and ties[0].bbox().top < gates.bottom

    # check a pmos row and its tie sit in n-well
    if p["type"] == "pmos":
        well = region(drawn.layout, NWELL)
        assert (active - well).is_empty()


@pytest.mark.parametrize("case", sorted(GOOD))
def test_netlist_lines(case):
    p = case_parameters(case, "matched_pair")
    result = netlist(case, CASES / f"{case}.params")
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    print(f"{case}: {lines}", flush=True)
    assert lines[0] == f".subckt {case} da db ga gb s b"
    assert lines[-1] == f".ends {case}"
    assert len(lines) == 4, "expected two devices and no dummies"
    for line, ports in zip(lines[1:3], (["XMA", "da", "ga", "s", "b"], ["XMB", "db", "gb", "s", "b"])):
        words = line.split()
        assert words[:5] == ports
        assert words[5] == f"sg13_hv_{p['type']}"
        values = dict(word.split("=") for word in words[6:])
        assert sorted(values) == ["l", "m", "ng", "w"]
        assert microns(values["w"]) == pytest.approx(float(p["w"]) * int(p["fingers"]))
        assert microns(values["l"]) == pytest.approx(float(p["l"]))
        assert int(values["ng"]) == int(p["fingers"])
        assert values["m"] == "1"


@pytest.mark.parametrize("cell", sorted(SWEEP))
def test_sweep_instances(cell, tmp_path):
    kind, width, length, fingers, pattern, order = SWEEP[cell]

    # check the netlist of the sweep line
    result = netlist(cell)
    assert result.returncode == 0, result.stderr
    size = f"w={width * fingers:g}u l={length:g}u ng={fingers} m=1"
    print(f"{cell}: {result.stdout.splitlines()[1:3]}", flush=True)
    assert f"XMA da ga s b sg13_hv_{kind} {size}" in result.stdout
    assert f"XMB db gb s b sg13_hv_{kind} {size}" in result.stdout

    # check the layout of the sweep line
    result = build(cell, None, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    check_pattern(cell, Drawn(tmp_path / f"{cell}.gds"), order, pattern)


@pytest.mark.parametrize("case", sorted(REFUSED) + sorted(GARBLED))
def test_build_refuses(case, tmp_path):
    result = build(case, CASES / f"{case}.params", tmp_path)
    check_draw_refused(f"{case}:", result, MESSAGES[case], tmp_path / f"{case}.gds")


@pytest.mark.parametrize("case", sorted(REFUSED) + sorted(GARBLED))
def test_netlist_refuses(case):
    result = netlist(case, CASES / f"{case}.params")
    check_netlist_refused(f"{case}:", result, MESSAGES[case])
