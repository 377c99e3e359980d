# Logic cell views and benches

import ast
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

from primitive_runs import netlist, read_bench_figures, spice_lines, xschem_netlist

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))

import devices  # noqa: E402
import ma_sizing as ma  # noqa: E402
import primitive_hand as hand  # noqa: E402
import ratio  # noqa: E402
import sizing  # noqa: E402
from primitive_hand import HandError  # noqa: E402
from ratio import check_range  # noqa: E402

WORK = ROOT / "build" / "test_logic_benches"
XSCHEM = ROOT / "xschem"
BENCHES = ROOT / "benches" / "primitives"
CELLS = ["inverter_x1", "inverter_x4", "nand2_x1", "nand2_x2", "nor2_x1", "nor2_x2",
         "or2_x1", "or2_x2", "delay_s4", "delay_s8"]
GATES = {"inverter": ["x1", "x4"], "nand2": ["x1", "x2"], "nor2": ["x1", "x2"], "or2": ["x1", "x2"]}
STATES = {"inverter": ["a0", "a1"], "delay": ["a0", "a1"],
          **{gate: ["a0b0", "a0b1", "a1b0", "a1b1"] for gate in ("nand2", "nor2", "or2")}}

# Bench conditions that the hand figures repeat
INPUT_LOW, INPUT_HIGH = 0.1, 0.9
LOAD_CURRENT_A = 1e-6
LOAD_SIDE_UM = 3.6

# Sizes agree as netgen's default asks
SIZE_TOLERANCE = 0.01

# The levels are an on-resistance against a 1.65 Mohm load, which the small-signal figure
# gives within a few %; a doubled resistance or a swapped rail is far outside.
LEVELS_TOLERANCE = 0.10

# The hand delay discharges the load through the drain current at full gate drive, from a
# step. The input edge also couples charge onto the output (the overlaps, and the channel of
# the device that turns off), so the simulation is slower, by 1.23 to 1.26 at tt; the range
# keeps a factor of 2 in either direction outside.
DELAY_RANGE = (1.0, 1.6)

# The off current of one device at its own finger width and drain bias is what the cell leaks
LEAKAGE_TOLERANCE = 0.05

CONFIG = """include = "signoff/primitives.limits.toml"
name = "{name}"

[library]
cells = [{cells}]
layout = "build/gds/{{cell}}.gds"
schematic = "{schematic}"

[[bench]]
name = "logic"
deck = "benches/primitives/logic.sp"

[[bench]]
name = "delay"
deck = "benches/primitives/delay.sp"

[[bench]]
name = "leakage"
deck = "benches/primitives/leakage.sp"
"""


# SPICE text

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
OPERATORS = {ast.Add: lambda x, y: x + y, ast.Sub: lambda x, y: x - y,
             ast.Mult: lambda x, y: x * y, ast.Div: lambda x, y: x / y}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def evaluate(text, scope):
    """A SPICE value: a number, or a braced expression of + - * / over numbers and parameters."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)
    tokens = re.findall(r"\d+\.?\d*(?:e[-+]?\d+)?[a-z]*|\.\d+[a-z]*|[a-z_]\w*|\S", text[1:-1], re.I)

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.Constant):
            return node.value
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise ValueError(f"'{text}' uses {node.id}, which has no value")
            return scope[node.id]
        raise ValueError(f"'{text}' is not an expression of + - * / over numbers and parameters")

    words = [repr(spice_number(token)) if token[0].isdigit() or token[0] == "." else token for token in tokens]
    try:
        tree = ast.parse(" ".join(words), mode="eval")
    except SyntaxError:
        raise ValueError(f"'{text}' is not an expression of + - * / over numbers and parameters") from None
    return value(tree)


def read_subckt(text):
    """Ports and element lines (name, nets, model, parameters) of the one subcircuit in text."""
    lines = spice_lines(text)
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise ValueError(f"expected one .subckt line, found {len(heads)}")
    words = heads[0].split()
    ports = [word for word in words[2:] if "=" not in word]
    elements = []
    for line in lines:
        if line.startswith("."):
            continue
        words = line.split()
        positional = [word for word in words if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        elements.append((positional[0], positional[1:-1], positional[-1], parameters))
    return heads[0].split()[1], ports, elements


def devices_of(text, scope=None):
    """Each element as (model, nets, sizes) with every size evaluated in the scope."""
    name, ports, elements = read_subckt(text)
    found = []
    for element, nets, model, parameters in elements:
        if model not in MOS + ("cap_cmim",):
            raise ValueError(f"{name}: {element} is a {model}, which is neither a kit device nor known here")
        sizes = {key: evaluate(value, scope or {}) for key, value in parameters.items()}
        found.append((model, tuple(nets), sizes))
    return name, ports, found


def merge_parallel(found):
    """Add up devices of one model and length on the same nets, as LVS does."""
    merged = {}
    for model, nets, sizes in found:
        if model in MOS:
            drain, gate, source, bulk = nets
            key = (model, (gate, bulk, *sorted((drain, source))), round(sizes["l"] * 1e9))
        else:
            key = (model, nets, round(sizes["l"] * 1e9), round(sizes["w"] * 1e9))
        if key in merged:
            total = merged[key][2]
            for field in ("w", "ng") if model in MOS else ("m",):
                total[field] += sizes[field]
        else:
            merged[key] = (model, nets, dict(sizes))
    return list(merged.values())


def same_sizes(first, second):
    return first.keys() == second.keys() and all(
        math.isclose(first[key], second[key], rel_tol=SIZE_TOLERANCE) for key in first)


def net_orders(model, nets):
    if model in MOS:
        drain, gate, source, bulk = nets
        return [nets, (source, gate, drain, bulk)]
    return [nets]


def match_devices(first, second, ports):
    """A one-to-one pairing of devices and internal nets, ports fixed, or the reason there is none."""
    if len(first) != len(second):
        return f"{len(first)} devices against {len(second)}"

    def extend(index, used, mapping):
        if index == len(first):
            return mapping
        model, nets, sizes = first[index]
        for k, (other_model, other_nets, other_sizes) in enumerate(second):
            if k in used or other_model != model or not same_sizes(sizes, other_sizes):
                continue
            for candidate in net_orders(other_model, other_nets):
                trial = dict(mapping)
                if all(trial.setdefault(net, other) == other for net, other in zip(nets, candidate)):
                    targets = list(trial.values())
                    if len(set(targets)) == len(targets) and all(
                            (net in ports) == (other in ports) and (net not in ports or net == other)
                            for net, other in trial.items()):
                        found = extend(index + 1, used | {k}, trial)
                        if found is not None:
                            return found
        return None

    mapping = extend(0, frozenset(), {})
    return None if mapping is not None else "no pairing of devices and nets"


# Sweep cells and their netlists

def writer_netlist(cell):
    result = netlist(ROOT, cell, None)
    if result.returncode != 0:
        pytest.fail(f"netlist.tcl {cell} failed, are the logic cells in primitives/sweep.tcl? "
                    f"{result.stderr.strip()}")
    return result.stdout


@pytest.fixture(scope="module")
def netlists():
    folder = WORK / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    texts = {}
    for cell in CELLS:
        texts[cell] = writer_netlist(cell)
        (folder / f"{cell}.spice").write_text(texts[cell])
    return texts


def sweep_parameters(cell):
    generator, parameters = hand.sweep_instance(cell)
    return generator, {key: float(value) for key, value in parameters.items()}


# xschem views

def symbol_defaults(cell):
    """The parameters of the symbol's template, which a placed instance starts from."""
    text = (XSCHEM / f"{cell}.sym").read_text()
    match = re.search(r'^template="([^"]*)"', text, re.M)
    assert match, f"{cell}.sym has no template"
    words = dict(word.split("=", 1) for word in match.group(1).split())
    words.pop("name", None)
    return {key: spice_number(value) for key, value in words.items()}


def cmim_side_um(load_ff):
    """Side of the square cap_cmim that gives load_ff at cap_typ, from the kit's coefficients."""
    model = hand.read_cmim(cap_corner="typ")
    area, perimeter = model.area_f_per_m2 * 1e-12, model.perimeter_f_per_m * 1e-6
    return (-4 * perimeter + math.sqrt(16 * perimeter**2 + 4 * area * load_ff * 1e-15)) / (2 * area)


def symbol_scope(cell):
    """The symbol's parameters for a sweep cell, and how many schematic copies stand in parallel."""
    generator, p = sweep_parameters(cell)
    if generator in ("inverter", "or2"):
        return {"drive": p["drive"], "wn": p["wn"] * 1e-6, "wp": p["wp"] * 1e-6,
                "lnmos": p["ln"] * 1e-6, "lpmos": p["lp"] * 1e-6}, 1
    if generator in ("nand2", "nor2"):
        return {"wn": p["wn"] * 1e-6, "wp": p["wp"] * 1e-6, "lnmos": p["ln"] * 1e-6, "lpmos": p["lp"] * 1e-6}, int(p["drive"])
    if generator == "delay":
        return {"wn": p["wn"] * 1e-6, "wp": p["wp"] * 1e-6, "length": p["length"] * 1e-6,
                "side": cmim_side_um(p["load"]) * 1e-6}, 1
    raise AssertionError(f"{cell} is a {generator}, which has no schematic here")


# The view that each sweep cell is held against. nand2 and nor2 of drive 2 repeat the series
# pair, which one schematic cannot, so they are two placed copies in parallel.
VIEW_OF = {"inverter_x1": "inverter", "inverter_x4": "inverter", "nand2_x1": "nand2", "nand2_x2": "nand2",
           "nor2_x1": "nor2", "nor2_x2": "nor2", "or2_x1": "or2", "or2_x2": "or2", "delay_s4": "delay",
           "delay_s8": "delay"}
VIEWS = sorted(set(VIEW_OF.values()))
MATCHED = [pytest.param("delay_s8", marks=pytest.mark.xfail(
    strict=True, reason="delay.sch draws four stages, each with its cap_cmim; delay_s8 has eight stages and no load"))
    if cell == "delay_s8" else cell for cell in VIEW_OF]


@pytest.fixture(scope="module")
def xschem_netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xschem")
    return {view: xschem_netlist(view, folder) for view in VIEWS}


@pytest.mark.parametrize("view", VIEWS)
def test_schematic_ports_in_order(view, xschem_netlists):
    name, ports, _ = read_subckt(xschem_netlists[view])
    expected = ["a", "b", "y", "vdd", "vss"] if view in ("nand2", "nor2", "or2") else ["a", "y", "vdd", "vss"]
    print(f"{view}: .subckt {name} {' '.join(ports)}")
    assert (name, ports) == (view, expected)


@pytest.mark.parametrize("view", VIEWS)
def test_symbol_defaults_give_the_first_sweep_cell(view, xschem_netlists, netlists):
    cell = next(cell for cell, name in VIEW_OF.items() if name == view)
    _, ports, drawn = devices_of(xschem_netlists[view], symbol_defaults(view))
    _, _, written = devices_of(netlists[cell])
    print(f"{view} with its defaults against {cell}: {len(drawn)} devices")
    assert match_devices(drawn, written, ports) is None


@pytest.mark.parametrize("cell", MATCHED)
def test_schematic_matches_writer(cell, xschem_netlists, netlists):
    scope, copies = symbol_scope(cell)
    _, ports, drawn = devices_of(xschem_netlists[VIEW_OF[cell]], scope)
    _, _, written = devices_of(netlists[cell])

    # place the copies in parallel, each with its own inner nets, and merge as LVS does
    if copies > 1:
        drawn = merge_parallel([(model, tuple(net if net in ports else f"{net}_{k}" for net in nets), sizes)
                                for k in range(copies) for model, nets, sizes in drawn])
        written = merge_parallel(written)
    print(f"{cell}: {len(drawn)} drawn devices against {len(written)} written, {copies} copies, scope {scope}")
    failure = match_devices(drawn, written, ports)
    assert failure is None, f"{cell}: {failure}\nxschem:\n{drawn}\nwriter:\n{written}"


# Netlist comparison at its edges

INVERTER = """.subckt inverter_x1 a y vdd vss
XMN y a vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XMP y a vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ends inverter_x1
"""
NAND2 = """.subckt nand2_x1 a b y vdd vss
XMNA1 m1 a vss vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMNB1 y b m1 vss sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMPA y a vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMPB y b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ends nand2_x1
"""


def compare(first, second):
    _, ports, one = devices_of(first)
    _, _, other = devices_of(second)
    return match_devices(one, other, ports)


def test_same_netlist_matches_with_other_names():
    renamed = NAND2.replace("m1", "mid").replace("XMNA1", "XM7").replace("XMNB1 y b mid", "XM8 mid b y")
    assert compare(NAND2, renamed) is None


@pytest.mark.parametrize("old, new", [
    ("XMNA1 m1 a vss", "XMNA1 m1 b vss"),
    ("XMNB1 y b m1", "XMNB1 y a m1"),
    ("w=2u l=0.6u ng=1 m=1\nXMNB1", "w=2.03u l=0.6u ng=1 m=1\nXMNB1"),
    ("XMPB y b vdd vdd sg13_hv_pmos", "XMPB y b vdd vdd sg13_hv_nmos"),
    ("XMPB y b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1\n", ""),
], ids=["inputs_swapped_low", "inputs_swapped_high", "width_past_1_pct", "wrong_type", "device_missing"])
def test_changed_netlist_is_caught(old, new):
    assert old in NAND2
    failure = compare(NAND2, NAND2.replace(old, new))
    print(f"caught: {failure}")
    assert failure is not None


def test_width_within_1_pct_matches():
    assert compare(INVERTER, INVERTER.replace("w=1u", "w=1.009u")) is None
    assert compare(INVERTER, INVERTER.replace("w=1u", "w=1.011u")) is not None


def test_parallel_devices_merge():
    split = INVERTER.replace("XMN y a vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1",
                             "XMN1 y a vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1\n"
                             "XMN2 vss a y vss sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1")
    _, ports, one = devices_of(split)
    merged = merge_parallel(one)
    _, _, other = devices_of(INVERTER.replace("ng=1 m=1\nXMP", "ng=2 m=1\nXMP", 1))
    assert match_devices(merged, other, ports) is None


@pytest.mark.parametrize("text, message", [
    ("{drive*wn}", "uses drive, which has no value"),
    ("{wn**2}", "is not an expression"),
    ("1x2u", "not a SPICE number"),
], ids=["unset_parameter", "power", "garbled_number"])
def test_bad_values_are_refused(text, message):
    with pytest.raises(ValueError, match=message):
        evaluate(text, {"wn": 1e-6})


def test_values_evaluate():
    assert evaluate("{2*wp}", {"wp": 2e-6}) == pytest.approx(4e-6)
    assert evaluate("{drive*wn}", {"drive": 4, "wn": 1e-6}) == pytest.approx(4e-6)
    assert evaluate("0.6u", {}) == pytest.approx(0.6e-6)
    assert evaluate("1.65meg", {}) == pytest.approx(1.65e6)


def test_unknown_element_is_refused():
    with pytest.raises(ValueError, match="neither a kit device"):
        devices_of(INVERTER.replace("sg13_hv_pmos", "nokit_pmos"))


def test_netlist_without_subckt_is_refused():
    with pytest.raises(ValueError, match="expected one .subckt line, found 0"):
        read_subckt("XMN y a vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1\n")


# signoff sim runs

def write_config(name, schematic):
    WORK.mkdir(parents=True, exist_ok=True)
    path = WORK / f"{name}.toml"
    path.write_text(CONFIG.format(name=name, cells=", ".join(f'"{cell}"' for cell in CELLS), schematic=schematic))
    return path


def run_bench(config, bench, corner):
    out = WORK / f"{config.stem}.{bench}.{corner}"
    print(f"signoff sim {config.relative_to(ROOT)} {bench} --corner {corner} --schematic")
    result = subprocess.run(
        ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "--schematic",
         "-j", "1", "--out", str(out.relative_to(ROOT))],
        cwd=ROOT, capture_output=True, text=True, timeout=900)
    read_bench_figures(result.stdout + result.stderr, bench, corner)
    return read_run_log(out, bench, corner)


def read_run_log(out, bench, corner):
    log = Path(out) / "spec" / bench / corner / "run.log"
    if not log.is_file():
        raise AssertionError(f"signoff sim left no run log at {log}")
    return read_log_figures(log.read_text())


def read_log_figures(text):
    """Every 'name = number' line of an ngspice log, with the first number of the line."""
    figures = {}
    for name, value in re.findall(rf"^(\w+)\s*=\s*({hand.NUMBER})\b", text, re.M):
        figures[name] = float(value)
    return figures


@pytest.fixture(scope="module")
def config(netlists):
    return write_config("test_logic_benches", str((WORK / "netlists").relative_to(ROOT)) + "/{cell}.spice")


@pytest.fixture(scope="module")
def levels_tt(config):
    return run_bench(config, "logic", "tt")


@pytest.fixture(scope="module")
def delay_tt(config):
    return run_bench(config, "delay", "tt")


@pytest.fixture(scope="module")
def leakage_ff_hot(config):
    return run_bench(config, "leakage", "ff_hot")


def test_every_row_figure_is_printed(levels_tt, delay_tt, leakage_ff_hot):
    expected = [f"levels_{cell}_worst_pct" for cell in CELLS]
    expected += [f"tpd_{gate}_{size}_ps" for gate, sizes in GATES.items() for size in sizes]
    expected += ["tpd_delay_s4_ns", "tpd_delay_s8_ns"]
    expected += [f"leak_{cell}_{state}_pa" for cell in CELLS for state in STATES[cell.split("_")[0]]]
    printed = {**levels_tt, **delay_tt, **leakage_ff_hot}
    missing = [name for name in expected if name not in printed]
    print(f"{len(expected)} figures, {len(missing)} missing")
    assert not missing, f"not printed: {missing}"


# Hand figures of inverter_x1

def inverter_sizes(netlist):
    _, _, found = devices_of(netlist)
    sizes = {}
    for model, _, values in found:
        kind = model.removeprefix("sg13_hv_")
        assert kind not in sizes, f"inverter_x1 has more than one {kind}"
        sizes[kind] = (values["w"] * 1e6, values["l"] * 1e6, int(values["ng"]))
    return sizes


def level_hand_pct(kind, width_um, length_um, corner):
    """Distance of the output from its rail, in % of vdd, with the conducting device driven at
    90 % of vdd and the bench's load resistor to vdd/2."""
    _, _, vdd = devices.corner_values(corner)
    rail = 0.0 if kind == "nmos" else vdd
    drive = (INPUT_HIGH if kind == "nmos" else 1 - INPUT_LOW) * vdd
    resistance = devices.on_resistance(kind, width_um, length_um, drive, rail, corner)
    load = vdd / 2 / LOAD_CURRENT_A
    return vdd / 2 * resistance / (resistance + load) / vdd * 100


def step_time(kind, width_um, length_um, load_f, corner):
    """Time for a device at full gate drive to move load_f from its far rail to vdd/2: C times the
    integral of dV / I(V) over the swing, with I from a drain sweep."""
    sign = devices.polarity(kind)
    _, _, vdd = devices.corner_values(corner)
    rail = 0.0 if sign > 0 else vdd
    start, stop, step = rail + sign * vdd / 2, rail + sign * vdd, sign * vdd / 200
    body = [f"Vs s 0 {rail}", f"Vg g 0 {rail + sign * vdd}", f"Vd d 0 {start}",
            devices.instance(kind, "m", "d g s s", width_um, length_um)]
    text = devices.deck(f"Drain sweep of sg13_hv_{kind} at full drive", corner, body,
                        [f"dc Vd {start} {stop} {step}"], ["i(Vd)"])
    table = devices.simulate(text, 2, devices.sweep_points(start, stop, abs(step)))
    swing, current = np.abs(table[:, 0] - rail), np.abs(table[:, 1])
    if not np.all(current > 0):
        raise HandError(f"sg13_hv_{kind} carries no current somewhere in the drain sweep")
    return load_f * float(np.trapezoid(1 / current, swing))


def output_load(sizes, corner):
    """The bench's cap_cmim, both drain junctions at mid-swing, and twice each gate-drain overlap."""
    _, _, vdd = devices.corner_values(corner)
    model = hand.read_cmim(cap_corner=corner.get("cap", "typ"))
    total = hand.cmim_capacitance(model, LOAD_SIDE_UM * 1e-6, LOAD_SIDE_UM * 1e-6, corner["temp"])
    for kind, (width, _, fingers) in sizes.items():
        assert fingers == 1, "the junction estimate takes one finger"
        overlap = devices.oxide_and_overlap(kind, corner)["cov_f_per_m"]
        junction = devices.junction(kind, corner, vdd / 2)
        area, perimeter = sizing.diffusion(width)
        total += 2 * overlap * width * 1e-6 + junction["area_f_per_m2"] * area + junction["perimeter_f_per_m"] * perimeter
    return total


def test_levels_against_on_resistance(levels_tt, netlists):
    corner = hand.corner_named("tt")
    sizes = inverter_sizes(netlists["inverter_x1"])
    low = level_hand_pct("nmos", *sizes["nmos"][:2], corner)
    high = level_hand_pct("pmos", *sizes["pmos"][:2], corner)
    print(f"inverter_x1 hand: low output {low:.5f} %, high output {high:.5f} %")
    ratio.check_ratio("levels_inverter_x1_worst_pct", levels_tt["levels_inverter_x1_worst_pct"], max(low, high),
                      LEVELS_TOLERANCE, "bench", "hand")


def test_delay_against_drain_current(delay_tt, netlists):
    corner = hand.corner_named("tt")
    sizes = inverter_sizes(netlists["inverter_x1"])
    load = output_load(sizes, corner)
    fall = step_time("nmos", *sizes["nmos"][:2], load, corner)
    rise = step_time("pmos", *sizes["pmos"][:2], load, corner)
    print(f"inverter_x1 hand into {load * 1e15:.2f} fF: fall {fall * 1e12:.1f} ps, rise {rise * 1e12:.1f} ps; "
          f"bench fall {delay_tt['fall_inverter_x1'] * 1e12:.1f} ps, rise {delay_tt['rise_inverter_x1'] * 1e12:.1f} ps")
    check_range("fall over hand", delay_tt["fall_inverter_x1"] / fall, *DELAY_RANGE)
    check_range("rise over hand", delay_tt["rise_inverter_x1"] / rise, *DELAY_RANGE)
    check_range("tpd over hand", delay_tt["tpd_inverter_x1_ps"] * 1e-12 / max(fall, rise), *DELAY_RANGE)


def test_delay_range_at_its_edges():
    low, high = DELAY_RANGE
    check_range("at the low edge", low, low, high)
    check_range("at the high edge", high, low, high)
    for value in (low * 0.999, high * 1.001):
        with pytest.raises(AssertionError, match="outside"):
            check_range("just past", value, low, high)


@pytest.mark.parametrize("tolerance", [LEVELS_TOLERANCE, LEAKAGE_TOLERANCE], ids=["levels", "leakage"])
def test_tolerance_at_its_edges(tolerance):
    ratio.check_ratio("inside", 1 + 0.99 * tolerance, 1.0, tolerance)
    ratio.check_ratio("inside", 1 - 0.99 * tolerance, 1.0, tolerance)
    for value in (1 + 1.01 * tolerance, 1 - 1.01 * tolerance, 2.0, 0.5):
        with pytest.raises(AssertionError, match="past"):
            ratio.check_ratio("past", value, 1.0, tolerance)


def test_delay_range_catches_a_factor_of_two():
    for nominal in (1.23, 1.26):
        for factor in (2.0, 0.5):
            with pytest.raises(AssertionError, match="outside"):
                check_range("scaled", nominal * factor, *DELAY_RANGE)


@pytest.mark.parametrize("state, kind", [("a0", "nmos"), ("a1", "pmos")])
def test_leakage_against_off_device(state, kind, leakage_ff_hot, netlists, monkeypatch):
    corner = hand.corner_named("ff_hot")
    width, length, fingers = inverter_sizes(netlists["inverter_x1"])[kind]

    # the off current per um depends on the finger width, so measure at the cell's own
    monkeypatch.setattr(devices, "LEAKAGE_WIDTH_UM", width / fingers)
    expected = devices.leakage_per_um(kind, length, corner) * width * 1e12
    print(f"inverter_x1 {state}: {kind} off, {width:g} / {length:g} um")
    ratio.check_ratio(f"leak_inverter_x1_{state}_pa", leakage_ff_hot[f"leak_inverter_x1_{state}_pa"], expected,
                      LEAKAGE_TOLERANCE, "bench", "hand")


# The deck's picks on real data

@pytest.mark.parametrize("gate", [f"{gate}_{size}" for gate, sizes in GATES.items() for size in sizes])
def test_tpd_is_the_larger_edge(gate, delay_tt):
    edges = {name: value for name, value in delay_tt.items()
             if re.fullmatch(rf"(rise|fall)_{gate}(_[ab])?", name)}
    assert len(edges) == (2 if gate.startswith("inverter") else 4), f"edges of {gate}: {sorted(edges)}"
    slowest = max(edges, key=edges.get)
    print(f"{gate}: slowest {slowest} {edges[slowest] * 1e12:.2f} ps of {len(edges)}")
    assert delay_tt[f"tpd_{gate}_ps"] == pytest.approx(edges[slowest] * 1e12, rel=1e-4)


def test_both_edges_lead_somewhere(delay_tt):
    # rise and fall each win for some gate, so the pick sees unequal values in both orders
    winners = {max(("rise", "fall"), key=lambda edge: delay_tt[f"{edge}_{gate}{suffix}"])
               for gate, suffix in (("inverter_x1", ""), ("nor2_x1", "_a"), ("nand2_x1", "_a"), ("or2_x1", "_b"))}
    print(f"slower edges: {winners}")
    assert winners == {"rise", "fall"}


def test_delay_cells_against_ma_sizing_run(delay_tt):
    corner = hand.corner_named("tt")
    for cell in ("delay_s4", "delay_s8"):
        rise, fall = ma.delay_edges(corner, cell)
        print(f"{cell}: second run rise {rise * 1e9:.4f} ns, fall {fall * 1e9:.4f} ns, "
              f"bench {delay_tt[f'tpd_{cell}_ns']:.4f} ns")
        ratio.check_ratio(f"tpd_{cell}_ns", delay_tt[f"tpd_{cell}_ns"], max(rise, fall) * 1e9, 0.02, "bench", "second run")


# The levels deck on behavioural stand-ins

FUNCTIONS = {
    "inverter": "1 - u(v(a) - 1.65)",
    "delay": "u(v(a) - 1.65)",
    "nand2": "1 - u(v(a) - 1.65) * u(v(b) - 1.65)",
    "nor2": "(1 - u(v(a) - 1.65)) * (1 - u(v(b) - 1.65))",
    "or2": "1 - (1 - u(v(a) - 1.65)) * (1 - u(v(b) - 1.65))",
}


def stand_ins(low, high, functions=FUNCTIONS):
    """Cells whose output sits low V above vss when low and high V below vdd when high; these
    behavioural sources exist in this test only."""
    text = []
    for cell in CELLS:
        generator = cell.split("_")[0]
        pins = "a b" if generator in ("nand2", "nor2", "or2") else "a"
        text += [f".subckt {cell} {pins} y vdd vss",
                 f"Bout y vss v = {low} + (3.3 - {high} - {low}) * ({functions[generator]})",
                 f".ends {cell}"]
    return "\n".join(text)


def run_levels_deck(cells_text):
    deck = (BENCHES / "logic.sp").read_text()
    title, body = deck.split("\n", 1)
    with tempfile.TemporaryDirectory(prefix="logic_deck_") as workdir:
        log = hand.run_batch(f"{title}\n.param vdd = 3.3\n{cells_text}\n{body}", workdir)
    return read_log_figures(log)


@pytest.mark.parametrize("low, high", [(0.05, 0.02), (0.02, 0.05)], ids=["low_worse", "high_worse"])
def test_levels_pick_the_worse_rail(low, high):
    figures = run_levels_deck(stand_ins(low, high))
    expected = max(low, high) / 3.3 * 100
    for cell in CELLS:
        value = figures[f"levels_{cell}_worst_pct"]
        print(f"{cell}: {value:.5f} %, expected {expected:.5f} %")
        assert value == pytest.approx(expected, rel=1e-3)


def test_levels_catch_a_wrong_function():
    wrong = dict(FUNCTIONS, nand2="u(v(a) - 1.65) * u(v(b) - 1.65)")
    figures = run_levels_deck(stand_ins(0.0, 0.0, wrong))
    print(f"nand2 drawn as and2: {figures['levels_nand2_x1_worst_pct']:.2f} %")
    assert figures["levels_nand2_x1_worst_pct"] > 99
    assert figures["levels_nor2_x1_worst_pct"] < 1e-3


def test_levels_deck_with_an_ngspice_error():
    with pytest.raises(HandError, match="ngspice failed"):
        run_levels_deck(stand_ins(0.0, 0.0).replace(".subckt delay_s8", ".subckt delay_s9"))


# Reading the runs

def test_log_figures_take_the_first_number():
    text = "rise_inverter_x1    =  1.232947e-10 targ=  2.115329e-08 trig=  2.103000e-08\ntpd_inverter_x1_ps = 123.295\n"
    assert read_log_figures(text) == {"rise_inverter_x1": 1.232947e-10, "tpd_inverter_x1_ps": 123.295}


@pytest.mark.parametrize("text", [
    "",
    "delay tt: ngspice: Error: measure rise_or2_x1_a failed; see run.log\n",
    "delay tt: nothing here\n",
], ids=["silent", "ngspice_error", "no_figures"])
def test_garbled_bench_output(text):
    with pytest.raises(AssertionError, match="delay at tt"):
        read_bench_figures(text, "delay", "tt")


def test_missing_run_log(tmp_path):
    with pytest.raises(AssertionError, match="left no run log"):
        read_run_log(tmp_path, "logic", "tt")
