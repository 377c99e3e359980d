# Logic and delay cell generator tests

import re
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from primitive_runs import draw, netlist as write_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

from layout_probe import ACTIV, CONT, GATPOLY, METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, MIM, NWELL, VIA1  # noqa: E402

DEFAULTS = {
    "inverter": {"drive": 1, "wn": 1.0, "wp": 2.0, "ln": 0.6, "lp": 0.5},
    "nand2": {"drive": 1, "wn": 1.0, "wp": 2.0, "ln": 0.6, "lp": 0.5},
    "nor2": {"drive": 1, "wn": 1.0, "wp": 2.0, "ln": 0.6, "lp": 0.5},
    "or2": {"drive": 1, "wn": 1.0, "wp": 2.0, "ln": 0.6, "lp": 0.5},
    "delay": {"load": 0.0, "length": 3.0, "wn": 0.3, "wp": 0.6},
}
PORTS = {
    "inverter": ["a", "y", "vdd", "vss"],
    "nand2": ["a", "b", "y", "vdd", "vss"],
    "nor2": ["a", "b", "y", "vdd", "vss"],
    "or2": ["a", "b", "y", "vdd", "vss"],
    "delay": ["a", "y", "vdd", "vss"],
}
PORT_LAYERS = {"y": "Metal2"}

GOOD = [
    "inverter_x1", "inverter_x3", "inverter_long_pmos",
    "nand2_x1", "nand2_x2", "nand2_long_pmos",
    "nor2_x1", "nor2_x2", "nor2_lu_edge",
    "or2_x1", "or2_x2",
    "delay_s4", "delay_s3", "delay_min_load", "delay_large_cap",
]
REFUSED = {
    "inverter_short_nmos": "inverter: ln 0.59 is below the minimum 0.6",
    "inverter_short_pmos": "inverter: lp 0.49 is below the minimum 0.5",
    "inverter_drive_zero": "inverter: drive 0 is below the minimum 1",
    "inverter_narrow": "inverter: wn 0.29 is below the minimum 0.30",
    "inverter_fine_length": "inverter: ln 0.605 is not a multiple of 0.01 um",
    "inverter_unknown_key": "inverter: unknown parameter 'fingers'",
    "nand2_short_nmos": "nand2: ln 0.59 is below the minimum 0.6",
    "nand2_short_pmos": "nand2: lp 0.49 is below the minimum 0.5",
    "nand2_drive_zero": "nand2: drive 0 is below the minimum 1",
    "nand2_lu_past": "nand2: wn 9.76 draws nmos fingers 19.52 um wide, whose far end lies 20.02 um "
                     "from the vss tie, above the 20 um of LU.b",
    "nand2_unknown_key": "nand2: unknown parameter 'order'",
    "nor2_short_nmos": "nor2: ln 0.59 is below the minimum 0.6",
    "nor2_short_pmos": "nor2: lp 0.49 is below the minimum 0.5",
    "nor2_drive_zero": "nor2: drive 0 is below the minimum 1",
    "nor2_text_drive": "nor2: drive 'two' is not an integer",
    "nor2_lu_past": "nor2: wp 9.76 draws pmos fingers 19.52 um wide, whose far end lies 20.02 um "
                    "from the vdd n-well tie, above the 20 um of LU.a",
    "nor2_unknown_key": "nor2: unknown parameter 'ring'",
    "or2_short_nmos": "or2: ln 0.59 is below the minimum 0.6",
    "or2_short_pmos": "or2: lp 0.49 is below the minimum 0.5",
    "or2_drive_zero": "or2: drive 0 is below the minimum 1",
    "or2_lu_past": "or2: wp 9.76 draws pmos fingers 19.52 um wide, whose far end lies 20.02 um "
                   "from the vdd n-well tie, above the 20 um of LU.a",
    "or2_unknown_key": "or2: unknown parameter 'dummies'",
    "delay_one_stage": "delay: stages 1 is below the minimum 2",
    "delay_short": "delay: length 0.59 is below the minimum 0.6",
    "delay_small_load": "delay: load 6.31 is below the minimum 6.32 fF of a 2 x 2 um cap_cmim, "
                        "the smallest that the kit's generator draws",
    "delay_large_load": "delay: load 1354.9 is above the maximum 1354.8 fF of a 30 x 30 um cap_cmim",
    "delay_negative_load": "delay: load -1 is below the minimum 0",
    "delay_text_load": "delay: load 'many' is not a number",
    "delay_narrow": "delay: wp 0.29 is below the minimum 0.30",
    "delay_no_stages": "delay: missing parameter 'stages'",
    "delay_unknown_key": "delay: unknown parameter 'drive'",
}
GARBLED = ["inverter_garbled", "nand2_garbled", "nor2_garbled", "or2_garbled", "delay_garbled"]

# cap_cmim of capacitors_mod.lib at cap_typ, fF per um2 and per um
CAP_AREA = 1.5
CAP_PERIMETER = 0.04


def generator_of(case):
    return case.split("_")[0]


def case_parameters(case):
    """The parameters of a case file merged over the generator's defaults."""
    text = (CASES / f"{case}.params").read_text()
    match = re.fullmatch(r"\s*(\w+)\s*\{(.*)\}\s*", text, re.S)
    assert match, f"{case}.params does not hold a generator and one dict"
    assert match[1] == generator_of(case)
    words = match[2].split()
    parameters = dict(DEFAULTS[match[1]])
    for key, value in zip(words[::2], words[1::2]):
        parameters[key] = int(value) if key in ("drive", "stages") else float(value)
    return parameters


def cap_side(load):
    """The square cap_cmim side for a load in fF, rounded to 0.01 um, 0 for none."""
    if load == 0:
        return 0.0
    b = 4 * CAP_PERIMETER
    side = (-b + (b * b + 4 * CAP_AREA * load) ** 0.5) / (2 * CAP_AREA)
    return round(side, 2)


def expected_devices(generator, p):
    """Each device line that the netlist writer must give: name, nets, type, w, l, ng."""
    if generator == "delay":
        devices = []
        stages = p["stages"]
        side = cap_side(p["load"])
        for k in range(1, stages + 1):
            source = "a" if k == 1 else f"n{k - 1}"
            out = "y" if k == stages else f"n{k}"
            devices.append((f"XMN{k}", [out, source, "vss", "vss"], "nmos", p["wn"], p["length"], 1))
            devices.append((f"XMP{k}", [out, source, "vdd", "vdd"], "pmos", p["wp"], p["length"], 1))
            if side:
                devices.append((f"XC{k}", [out, "vss"], "cap", side, side, 1))
        return devices
    drive, wn, wp, ln, lp = (p[key] for key in ("drive", "wn", "wp", "ln", "lp"))
    if generator == "inverter":
        return [("XMN", ["y", "a", "vss", "vss"], "nmos", drive * wn, ln, drive),
                ("XMP", ["y", "a", "vdd", "vdd"], "pmos", drive * wp, lp, drive)]
    if generator == "nand2":
        devices = []
        for j in range(1, drive + 1):
            devices.append((f"XMNA{j}", [f"m{j}", "a", "vss", "vss"], "nmos", 2 * wn, ln, 1))
            devices.append((f"XMNB{j}", ["y", "b", f"m{j}", "vss"], "nmos", 2 * wn, ln, 1))
        return devices + [("XMPA", ["y", "a", "vdd", "vdd"], "pmos", drive * wp, lp, drive),
                          ("XMPB", ["y", "b", "vdd", "vdd"], "pmos", drive * wp, lp, drive)]
    if generator == "nor2":
        devices = [("XMNA", ["y", "a", "vss", "vss"], "nmos", drive * wn, ln, drive),
                   ("XMNB", ["y", "b", "vss", "vss"], "nmos", drive * wn, ln, drive)]
        for j in range(1, drive + 1):
            devices.append((f"XMPA{j}", [f"m{j}", "a", "vdd", "vdd"], "pmos", 2 * wp, lp, 1))
            devices.append((f"XMPB{j}", ["y", "b", f"m{j}", "vdd"], "pmos", 2 * wp, lp, 1))
        return devices
    assert generator == "or2"
    return [("XMNA", ["yb", "a", "vss", "vss"], "nmos", wn, ln, 1),
            ("XMNB", ["yb", "b", "vss", "vss"], "nmos", wn, ln, 1),
            ("XMPA", ["m", "a", "vdd", "vdd"], "pmos", 2 * wp, lp, 1),
            ("XMPB", ["yb", "b", "m", "vdd"], "pmos", 2 * wp, lp, 1),
            ("XMN", ["y", "yb", "vss", "vss"], "nmos", drive * wn, ln, drive),
            ("XMP", ["y", "yb", "vdd", "vdd"], "pmos", drive * wp, lp, drive)]


def microns(value):
    assert value.endswith("u"), value
    return float(value[:-1])


def read_netlist(text, cell, generator):
    """The device lines of one subcircuit as name, nets, type, w, l, ng."""
    lines = [line for line in text.splitlines() if line.strip()]
    assert lines[0].split() == [".subckt", cell] + PORTS[generator], lines[0]
    assert lines[-1] == f".ends {cell}"
    devices = []
    for line in lines[1:-1]:
        words = line.split()
        values = dict(word.split("=") for word in words if "=" in word)
        assert values.pop("m") == "1", line
        if words[3] == "cap_cmim":
            devices.append((words[0], words[1:3], "cap", microns(values["w"]), microns(values["l"]), 1))
            continue
        assert words[5] in ("sg13_hv_nmos", "sg13_hv_pmos"), line
        devices.append((words[0], words[1:5], words[5][-4:], microns(values["w"]), microns(values["l"]),
                        int(values["ng"])))
    return devices


class Extracted:
    """Devices, nets and labels of one drawn cell, traced with KLayout connectivity."""

    def __init__(self, path):
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.dbu = self.layout.dbu
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        layers = {name: l2n.make_polygon_layer(self.layout.layer(*spec), name) for name, spec in (
            ("active", ACTIV), ("poly", GATPOLY), ("contact", CONT), ("metal1", METAL1),
            ("via1", VIA1), ("metal2", METAL2), ("nwell", NWELL))}

        # The MOS3 extractor cuts the diffusion at each gate, so a device's
        # source and drain are the strips on either side of its finger.
        gate = layers["active"] & layers["poly"]
        diffusion = layers["active"] - layers["poly"]
        gates = {"nmos": gate - layers["nwell"], "pmos": gate & layers["nwell"]}
        sides = {"nmos": diffusion - layers["nwell"], "pmos": diffusion & layers["nwell"]}
        for kind in ("nmos", "pmos"):
            l2n.register(gates[kind], f"{kind}_gate")
            l2n.register(sides[kind], f"{kind}_diffusion")
            l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor(kind.upper()),
                                {"SD": sides[kind], "G": gates[kind], "P": layers["poly"]})

        # connect diffusion, poly and metal up to Metal2, with the labels
        stack = [layers[name] for name in ("contact", "metal1", "via1", "metal2")]
        for layer in stack + [layers["poly"], sides["nmos"], sides["pmos"]]:
            l2n.connect(layer)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        for layer in (layers["poly"], sides["nmos"], sides["pmos"]):
            l2n.connect(layer, layers["contact"])
        for metal, text in (("metal1", METAL1_TEXT), ("metal2", METAL2_TEXT)):
            l2n.connect(layers[metal], l2n.make_text_layer(self.layout.layer(*text), f"{metal}_text"))
        l2n.extract_netlist()

        # keep flat copies of the gates, which outlive the extraction
        flat_gate = self.region(ACTIV) & self.region(GATPOLY)
        well = self.region(NWELL)
        self.flat_gates = {"nmos": flat_gate - well, "pmos": flat_gate & well}
        circuit = l2n.netlist().circuit_by_name(self.top.name)
        assert circuit is not None, f"{path}: no circuit for {self.top.name}"

        # list each finger as its type, gate net, the nets of its sides, W and L
        self.devices = []
        for device in circuit.each_device():
            nets = [device.net_for_terminal(terminal) for terminal in ("G", "S", "D")]
            names = [net.name if net is not None and net.name else None for net in nets]
            self.devices.append((device.device_class().name.lower(), names[0], set(names[1:]),
                                 round(device.parameter("W"), 4), round(device.parameter("L"), 4)))

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index)).merged()

    def labels(self):
        """Each label of the top cell with its metal and whether it sits on that metal."""
        found = {}
        for text_layer, metal_layer, name in ((METAL1_TEXT, METAL1, "Metal1"), (METAL2_TEXT, METAL2, "Metal2")):
            index = self.layout.find_layer(*text_layer)
            if index is None:
                continue
            metal = self.region(metal_layer)
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    point = shape.text.trans.disp
                    spot = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                    found[shape.text_string] = (name, not (metal & spot).is_empty())
        return found


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Each good case drawn once and traced."""
    out = tmp_path_factory.mktemp("logic_cells")
    traced = {}
    for case in GOOD:
        result = draw(out, case, generator_of(case), CASES / f"{case}.params")
        assert result.returncode == 0, result.stdout + result.stderr
        path = out / f"{case}.gds"
        assert path.is_file(), f"{case} drew no GDS"
        traced[case] = Extracted(path)
        print(f"{case}: traced {len(traced[case].devices)} fingers", flush=True)
    return traced


@pytest.mark.parametrize("case", GOOD)
def test_netlist_devices(case):
    generator = generator_of(case)
    result = write_netlist(ROOT, case, generator, CASES / f"{case}.params")
    assert result.returncode == 0, result.stderr
    found = read_netlist(result.stdout, case, generator)
    expected = expected_devices(generator, case_parameters(case))
    print(f"{case}: {len(found)} devices written, {len(expected)} expected", flush=True)
    assert len(found) == len(expected)
    for (name, nets, kind, w, l, fingers), want in zip(found, expected):
        assert (name, nets, kind, fingers) == (want[0], want[1], want[2], want[5])
        assert w == pytest.approx(want[3]) and l == pytest.approx(want[4]), name


@pytest.mark.parametrize("case", GOOD)
def test_ports_on_metal(case, drawn):
    found = drawn[case].labels()
    print(f"{case}: labels {sorted(found.items())}", flush=True)
    ports = PORTS[generator_of(case)]
    assert sorted(found) == sorted(ports)
    for port in ports:
        layer, on_metal = found[port]
        assert layer == PORT_LAYERS.get(port, "Metal1"), port
        assert on_metal, f"{port} is not on {layer}"


@pytest.mark.parametrize("case", GOOD)
def test_layout_fingers(case, drawn):
    generator = generator_of(case)
    expected = expected_devices(generator, case_parameters(case))
    fingers = drawn[case].devices

    # compare the fingers of each type with the netlist's devices, split per finger
    for kind in ("nmos", "pmos"):
        want = sorted((round(w / ng, 4), round(l, 4)) for _, _, k, w, l, ng in expected
                      if k == kind for _ in range(ng))
        have = sorted((w, l) for k, _, _, w, l in fingers if k == kind)
        print(f"{case}: {kind} fingers {Counter(have)}, expected {Counter(want)}", flush=True)
        assert have == want

    # compare the fingers on each input port
    for port in PORTS[generator][:-3]:
        for kind in ("nmos", "pmos"):
            want = sum(ng for _, nets, k, _, _, ng in expected if k == kind and nets[1] == port)
            have = sum(1 for k, gate, _, _, _ in fingers if k == kind and gate == port)
            assert have == want, f"{kind} fingers on {port}: {have}, expected {want}"


@pytest.mark.parametrize("case", GOOD)
def test_shared_gates(case, drawn):
    cell = drawn[case]

    # check each poly column holds one nmos and one pmos finger, one above the other
    columns = list(cell.region(GATPOLY).each())
    print(f"{case}: {len(columns)} poly columns", flush=True)
    assert columns
    for column in columns:
        piece = kdb.Region(column)
        nmos = list(cell.flat_gates["nmos"].interacting(piece).each())
        pmos = list(cell.flat_gates["pmos"].interacting(piece).each())
        assert len(nmos) == 1 and len(pmos) == 1, f"column at {column.bbox()}"
        assert nmos[0].bbox().center().x == pmos[0].bbox().center().x
        assert nmos[0].bbox().top < pmos[0].bbox().bottom


@pytest.mark.parametrize("case", [case for case in GOOD if generator_of(case) in ("nand2", "nor2", "or2")])
def test_input_order(case, drawn):
    generator = generator_of(case)
    fingers = drawn[case].devices

    # find the series row: nmos for nand2, pmos for nor2 and for the nor2 of or2
    kind, rail = ("nmos", "vss") if generator == "nand2" else ("pmos", "vdd")
    on_a = [sides for k, gate, sides, _, _ in fingers if k == kind and gate == "a"]
    on_b = [sides for k, gate, sides, _, _ in fingers if k == kind and gate == "b"]
    print(f"{case}: {kind} sides on a {on_a}, on b {on_b}", flush=True)
    assert on_a and len(on_a) == len(on_b)

    # check a's device has its source on the rail and b's device sits next to the output
    assert all(rail in sides for sides in on_a)
    assert all(rail not in sides for sides in on_b)
    if generator != "or2":
        assert all("y" in sides for sides in on_b)


@pytest.mark.parametrize("case", [case for case in GOOD if generator_of(case) == "delay"])
def test_delay_loads(case, drawn):
    p = case_parameters(case)
    side = cap_side(p["load"])

    # check one capacitor of the netlist's size per stage, or none
    mims = [box.bbox().to_dtype(drawn[case].dbu) for box in drawn[case].region(MIM).each()]
    print(f"{case}: {len(mims)} MIM plates of {side} um for {p['stages']} stages", flush=True)
    assert len(mims) == (p["stages"] if side else 0)
    for box in mims:
        assert box.width() == pytest.approx(side) and box.height() == pytest.approx(side)

    # check every stage is one complementary pair, so nothing conducts while the input stands still
    result = write_netlist(ROOT, case, "delay", CASES / f"{case}.params")
    assert result.returncode == 0, result.stderr
    devices = read_netlist(result.stdout, case, "delay")
    pairs = {}
    for _, nets, kind, _, _, _ in devices:
        if kind == "cap":
            assert nets[1] == "vss"
            continue
        rail = "vss" if kind == "nmos" else "vdd"
        assert nets[2:] == [rail, rail]
        pairs.setdefault((nets[0], nets[1]), []).append(kind)
    assert len(pairs) == p["stages"]
    assert all(sorted(kinds) == ["nmos", "pmos"] for kinds in pairs.values())


def test_load_rounding():
    for load in (6.32, 8.0, 100.0, 1354.8):
        side = cap_side(load)
        value = CAP_AREA * side ** 2 + 4 * CAP_PERIMETER * side
        print(f"load {load} fF: side {side} um gives {value:.3f} fF", flush=True)
        assert 2.0 <= side <= 30.0
        assert abs(value - load) <= (2 * CAP_AREA * side + 4 * CAP_PERIMETER) * 0.005 + 1e-9


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_draw_refuses(case, tmp_path):
    result = draw(tmp_path, case, generator_of(case), CASES / f"{case}.params")
    print(f"{case}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1:]}", flush=True)
    assert result.returncode != 0
    assert REFUSED[case] in result.stderr
    assert not (tmp_path / f"{case}.gds").exists()


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_netlist_refuses(case):
    result = write_netlist(ROOT, case, generator_of(case), CASES / f"{case}.params")
    print(f"{case}: exit {result.returncode}, {result.stderr.strip()}", flush=True)
    assert result.returncode != 0
    assert REFUSED[case] in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_file(case, tmp_path):
    message = f"tests/cases/{case}.params does not hold a generator and one parameter dict"
    path = CASES / f"{case}.params"

    # check the drawing stops without a GDS and the netlist without a subcircuit
    result = draw(tmp_path, case, generator_of(case), path)
    print(f"{case}: draw exit {result.returncode}, {result.stderr.strip().splitlines()[-1:]}", flush=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / f"{case}.gds").exists()
    result = write_netlist(ROOT, case, generator_of(case), path)
    print(f"{case}: netlist exit {result.returncode}, {result.stderr.strip()}", flush=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
