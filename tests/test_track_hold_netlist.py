# Track-and-hold schematic and gate drive bench

import re
import sys
import tempfile
from pathlib import Path

import pytest

from primitive_runs import spice_lines, xschem_netlist

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))

import primitive_hand as hand  # noqa: E402
from primitive_hand import HandError  # noqa: E402

XSCHEM = ROOT / "xschem"
CASES = Path(__file__).resolve().parent / "cases"
DECK = ROOT / "benches" / "track_hold" / "vgs.sp"
HAND_REPORT = ROOT / "doc" / "hand_analysis.md"

CELL = "track_hold"
MOS = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}
PASSIVES = {"cap_cmim": 2, "rppd": 3}
PROJECT_CELLS = {"inverter": 4, "nand2": 5, "nor2": 5, "or2": 5, "delay": 4}
NODES = ("g", "t", "b", "x", "z", "p", "bp", "vout")
LEVELS = ("0p25", "0p95", "1p65", "2p35", "3p05")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# The deck prints its figures to six digits
PRINT_TOLERANCE = 1e-5

# The budget's end-of-track gate carries the 14 fF t well and the layout's wiring, which the
# schematic does not have yet, so the schematic reads high, by 0.02 V at 0.25 V and 0.21 V at
# 3.05 V at tt. A factor of 2 is 1.5 V away and a sign swap 6 V.
DRIVE_TOLERANCE_LOW_V = 0.10
DRIVE_TOLERANCE_HIGH_V = 0.30

# Node levels of hold, with the clock high and en high
HOLD_STATE = {"g": 0, "t": 3.3, "b": 0, "x": 3.3, "z": 0, "h": 3.3, "hb": 0, "vs1": 3.3, "vs2": 3.3, "s": 3.3,
              "bp": 0, "m": 0, "hdo": 3.3, "mpxg": 0, "mbg": 0, "gs": 0, "gd": 0, "hbx": 0, "p": 0.64, "nx": 0,
              "lt": 0, "lb": 3.3, "lts": 3.3, "cg": 3.3, "cgb": 0, "pg": 0, "zb": 3.3, "zbd": 3.3, "cmd": 0,
              "cmdb": 3.3, "tgn": 0, "tgp": 3.3, "tgh": 3.3, "botg": 3.3, "nr": 0}

# Ma and Mblk bring g to VDD within 0.1 V before VS2 falls (analysis/ma_sizing.py)
PRECHARGE_TOLERANCE_V = 0.10


# Netlist reading

def value_of(text, where):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise HandError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def read_block(text, cell=CELL):
    """Ports and element lines of subcircuit cell, continuation lines joined."""
    lines = spice_lines(text)
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{cell}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise HandError(f"expected one '.subckt {cell}' line, found {len(starts)}")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        if line.lower().startswith(".subckt"):
            raise HandError(f"{cell}: a .subckt inside the subcircuit, before its .ends")
        body.append(line)
    else:
        raise HandError(f"{cell}: no .ends")
    ports = [word for word in lines[starts[0]].split()[2:] if "=" not in word]
    return ports, body


def check_block(text, cell=CELL):
    """Every element of cell as (name, model, nets, parameters); refuse what the block may not hold."""
    ports, body = read_block(text, cell)
    elements = []
    for line in body:
        if line.startswith("."):
            raise HandError(f"{cell}: control line '{line}' inside the block")
        words = line.split()
        name = words[0]
        if not name.lower().startswith("x"):
            raise HandError(f"{cell}: {name} is an ideal element ('{line}'), not a kit device or a project cell")
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
        if not positional:
            raise HandError(f"{cell}: {name} has no model ('{line}')")
        model, nets = positional[-1], positional[:-1]
        expected = {**{device: 4 for device in MOS}, **PASSIVES, **PROJECT_CELLS}.get(model)
        if expected is None:
            raise HandError(f"{cell}: {name} is a {model}, neither an sg13g2 kit device nor a project cell")
        if len(nets) != expected:
            raise HandError(f"{cell}: {name} ({model}) has {len(nets)} nets, expected {expected} ('{line}')")
        elements.append((name, model, nets, parameters))
    return ports, elements


def check_rated_lengths(elements, cell=CELL):
    """Refuse any hv device shorter than the length at which its gate voltage is rated."""
    for name, model, _, parameters in elements:
        if model not in MOS:
            continue
        for key in ("w", "l"):
            if key not in parameters:
                raise HandError(f"{cell}: {name} ({model}) has no {key}")
        length = value_of(parameters["l"], f"{cell}: {name} l")
        if length < MOS[model] * (1 - 1e-9):
            raise HandError(f"{cell}: {name} ({model}) is drawn at L = {length * 1e6:.3g} um, "
                            f"under the rated {MOS[model] * 1e6:.3g} um")


def check_cell_multipliers(elements, cell=CELL):
    """Refuse m > 1 on a project subcircuit, which would hide a copy from the layout."""
    for name, model, _, parameters in elements:
        if model in PROJECT_CELLS and "m" in parameters:
            if value_of(parameters["m"], f"{cell}: {name} m") != 1:
                raise HandError(f"{cell}: {name} ({model}) carries m={parameters['m']}")


def check_nodes(elements, cell=CELL, nodes=NODES):
    present = {net for _, _, nets, _ in elements for net in nets}
    missing = [node for node in nodes if node not in present]
    if missing:
        raise HandError(f"{cell}: node{'s' if len(missing) > 1 else ''} {' '.join(missing)} missing")


def symbol_ports(path):
    """Pin names of an xschem symbol, in the order of its pin boxes."""
    ports = re.findall(r"^B 5 .*\{name=(\w+) dir=\w+", Path(path).read_text(), re.M)
    if not ports:
        raise HandError(f"{path}: no pins")
    return ports


def check_netlist(text, ports):
    """The block as sign-off may take it; returns its elements."""
    found_ports, elements = check_block(text)
    if found_ports != ports:
        raise HandError(f"{CELL}: ports {' '.join(found_ports)}, the symbol has {' '.join(ports)}")
    check_rated_lengths(elements)
    check_cell_multipliers(elements)
    check_nodes(elements)
    return elements


# Bench figures

def read_vgs_figures(text):
    """The gate drive figures that vgs.sp prints, with its least held against the levels."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(vgs_\w+|vg_precharge\w*)\s*=\s*(\S+)", line)
        if match:
            figures[match.group(1)] = value_of(match.group(2), f"vgs line '{line.strip()}'")
    names = [f"vgs_{level}_v" for level in LEVELS] + ["vgs_min_v", "vg_precharge_v"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise HandError(f"vgs bench printed no {', '.join(missing)}")
    least = min(figures[f"vgs_{level}_v"] for level in LEVELS)
    if abs(figures["vgs_min_v"] - least) > PRINT_TOLERANCE:
        raise HandError(f"vgs_min_v = {figures['vgs_min_v']:.6g} V, but the least level is {least:.6g} V")
    return figures


def hand_gate_drive(corner="tt@27C", path=HAND_REPORT):
    """End-of-track gate drive per input level from the hand analysis report."""
    text = Path(path).read_text()
    match = re.search(rf"^\| {re.escape(corner)} \| [\d.]+ \|((?: [\d.]+ \|){{5}})", text, re.M)
    if not match:
        raise HandError(f"{path}: no gate drive row for {corner}")
    values = [float(value) for value in match.group(1).split("|") if value.strip()]
    return dict(zip(LEVELS, values))


def bench_deck(corner, netlist):
    """vgs.sp with the models, temperature and supply that sign-off would put in front of it."""
    lines = DECK.read_text().splitlines()
    header = [lines[0],
              f".lib cornerMOShv.lib mos_{corner['process']}",
              f".lib cornerCAP.lib cap_{corner.get('cap', 'typ')}",
              f".lib cornerRES.lib res_{corner.get('res', 'typ')}",
              f".temp {corner['temp']}",
              f".param vdd = {corner['vdd']}"]
    return "\n".join(header + [netlist] + lines[1:]) + "\n"


# Schematic

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return xschem_netlist(CELL, tmp_path_factory.mktemp("xschem"))


def test_symbol_ports():
    ports = symbol_ports(XSCHEM / f"{CELL}.sym")
    print(f"symbol ports: {' '.join(ports)}")
    assert ports == ["vin", "vout", "clk", "en", "vdd", "vss"]


def test_schematic_is_a_subckt_with_the_symbol_ports(netlist):
    ports, _ = read_block(netlist)
    print(f"netlist ports: {' '.join(ports)}")
    assert ports == symbol_ports(XSCHEM / f"{CELL}.sym")


def test_schematic_holds_only_kit_devices_and_project_cells(netlist):
    elements = check_netlist(netlist, symbol_ports(XSCHEM / f"{CELL}.sym"))
    counts = {}
    for _, model, _, _ in elements:
        counts[model] = counts.get(model, 0) + 1
    print(", ".join(f"{model} {count}" for model, count in sorted(counts.items())))
    assert set(counts) <= set(MOS) | set(PASSIVES) | set(PROJECT_CELLS)


def test_schematic_lengths_are_rated(netlist):
    _, elements = check_block(netlist)
    check_rated_lengths(elements)
    shortest = {}
    for _, model, _, parameters in elements:
        if model in MOS:
            length = value_of(parameters["l"], model)
            shortest[model] = min(shortest.get(model, length), length)
    print(", ".join(f"{model} shortest {length * 1e6:.3g} um" for model, length in shortest.items()))
    assert set(shortest) == set(MOS)


def test_schematic_named_nodes(netlist):
    _, elements = check_block(netlist)
    check_nodes(elements)
    print(f"nodes present: {' '.join(NODES)}")


def test_schematic_devices_of_the_table(netlist):
    _, elements = check_block(netlist)
    by_name = {name: (model, nets, parameters) for name, model, nets, parameters in elements}
    model, nets, parameters = by_name["XMS"]
    print(f"MS {model} {' '.join(nets)} w={parameters['w']} l={parameters['l']} ng={parameters['ng']}")
    assert (model, nets[:3]) == ("sg13_hv_nmos", ["vin", "g", "vout"])
    assert value_of(parameters["w"], "MS w") == pytest.approx(8e-6)
    assert by_name["XCH"][:2] == ("cap_cmim", ["vout", "bp"])
    assert by_name["XCboot"][:2] == ("cap_cmim", ["t", "b"])
    assert by_name["XMbp"][1][:3] == ["bp", "s", "vss"]
    assert by_name["XMblk"][1] == ["g", "z", "p", "t"]
    assert by_name["XRin"][0] == "rppd"


# Netlist check on written cases

def case_elements(name):
    return check_netlist((CASES / name).read_text(), ["vin", "vout", "clk", "en", "vdd", "vss"])


def test_case_at_the_rated_lengths_passes():
    elements = case_elements("track_hold_good.spice")
    print(f"track_hold_good.spice: {len(elements)} elements pass")


@pytest.mark.parametrize("case, message", [
    ("track_hold_short_nmos.spice", r"XMS \(sg13_hv_nmos\) is drawn at L = 0.45 um"),
    ("track_hold_just_short_nmos.spice", r"XMbp \(sg13_hv_nmos\) is drawn at L = 0.59 um"),
    ("track_hold_short_pmos.spice", r"XMPcon \(sg13_hv_pmos\) is drawn at L = 0.49 um"),
    ("track_hold_m2_cell.spice", r"xh \(inverter\) carries m=2"),
    ("track_hold_nokit.spice", r"XMa is a nokit_pmos"),
    ("track_hold_ideal_cap.spice", r"Cboot is an ideal element"),
    ("track_hold_garbled.spice", r"XMPcon \(sg13_hv_pmos\) has no l"),
    ("track_hold_port_order.spice", r"ports vout vin clk"),
    ("track_hold_no_bp.spice", r"node bp missing"),
])
def test_case_is_refused(case, message):
    with pytest.raises(HandError, match=message) as caught:
        case_elements(case)
    print(f"{case}: {caught.value}")


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(HandError, match="expected one '.subckt track_hold' line, found 0"):
        check_block("")
    with pytest.raises(FileNotFoundError):
        (tmp_path / "track_hold.spice").read_text()


def test_block_without_ends_is_refused():
    text = (CASES / "track_hold_good.spice").read_text().replace(".ends", "")
    with pytest.raises(HandError, match="no .ends"):
        check_block(text)


# Bench figures on written logs

def test_vgs_log_is_read():
    figures = read_vgs_figures((CASES / "vgs_log_good.txt").read_text())
    print(f"vgs_min_v {figures['vgs_min_v']:.4f} V, vg_precharge_v {figures['vg_precharge_v']:.4f} V")
    assert figures["vgs_min_v"] == pytest.approx(3.047039)


def test_vgs_least_in_both_orders():
    text = (CASES / "vgs_log_good.txt").read_text()
    swapped = (text.replace("vgs_0p25_v          =  3.138266e+00", "vgs_0p25_v = 3.047039e+00", 1)
               .replace("vgs_3p05_v          =  3.047039e+00", "vgs_3p05_v = 3.138266e+00", 1))
    for version in (text, swapped):
        figures = read_vgs_figures(version)
        print(f"0.25 V {figures['vgs_0p25_v']:.4f}, 3.05 V {figures['vgs_3p05_v']:.4f}, "
              f"least {figures['vgs_min_v']:.4f}")
        assert figures["vgs_min_v"] == pytest.approx(3.047039)


@pytest.mark.parametrize("case, message", [
    ("vgs_log_missing_level.txt", "printed no vgs_1p65_v"),
    ("vgs_log_garbled.txt", "'3.05x766e\\+00' is not a number"),
    ("vgs_log_wrong_min.txt", "but the least level is 3.04704 V"),
])
def test_vgs_log_is_refused(case, message):
    with pytest.raises(HandError, match=message) as caught:
        read_vgs_figures((CASES / case).read_text())
    print(f"{case}: {caught.value}")


def test_hand_gate_drive_is_read():
    drive = hand_gate_drive()
    print("hand gate drive at tt@27C: " + ", ".join(f"{level} {value:.3f} V" for level, value in drive.items()))
    assert drive["0p25"] > drive["3p05"]
    with pytest.raises(HandError, match="no gate drive row for nokit@27C"):
        hand_gate_drive("nokit@27C")


# Bench at tt against the hand analysis

@pytest.fixture(scope="module")
def bench_log(netlist):
    corner = hand.corner_named("tt")
    deck = bench_deck(corner, netlist)
    with tempfile.TemporaryDirectory(prefix="vgs_") as folder:
        print(f"ngspice vgs.sp at tt in {folder}")
        return hand.run_batch(deck, folder, timeout=900)


def test_vgs_against_hand_analysis(bench_log):
    figures = read_vgs_figures(bench_log)
    drive = hand_gate_drive()
    for level in LEVELS:
        print(f"vin {level}: simulated {figures[f'vgs_{level}_v']:.3f} V, hand {drive[level]:.3f} V")
    assert figures["vgs_0p25_v"] == pytest.approx(drive["0p25"], abs=DRIVE_TOLERANCE_LOW_V)
    assert 0 < figures["vgs_3p05_v"] - drive["3p05"] < DRIVE_TOLERANCE_HIGH_V
    assert figures["vgs_0p25_v"] > figures["vgs_3p05_v"]


# Eq. 13 agrees with the simulated gate within 5 % (architecture, section Benches)
EQ13_TOLERANCE = 0.05


def hand_eq13_capacitances(corner="tt@27C", path=HAND_REPORT):
    """Eq. 13's single gate capacitance and the typical Cboot, in farads, from the hand analysis report."""
    text = Path(path).read_text()
    gate = re.search(rf"would need for the same result is ([\d.]+) fF at {re.escape(corner)}", text)
    boot = re.search(r"Cboot is a square cap_cmim of [\d.]+ um, ([\d.]+) fF typical", text)
    if not gate or not boot:
        raise HandError(f"{path}: no Eq. 13 gate capacitance for {corner} or no Cboot")
    return float(gate.group(1)) * 1e-15, float(boot.group(1)) * 1e-15


# Listed miss: the hand budget of Eq. 13 holds the gate and t capacitances of the two-step switch,
# and the domain of the rule 11 cut-off (latch, MPcon's gate, pull device) adds capacitance on t and
# g that it does not carry, so V(g) sits 5.6 % below it at 0.25 V (jabs:crosscheck:eq13)
@pytest.mark.xfail(strict=True, reason=(
    "listed miss: the hand budget of Eq. 13 leaves out the capacitance of the rule 11 domain on t and g; "
    "V(g) at tt and 0.25 V is 5.6 % below it, past the 5 % tolerance"))
def test_gate_against_eq13(bench_log):
    import bootstrap  # noqa: E402
    figures = read_vgs_figures(bench_log)
    c_gate, c_boot = hand_eq13_capacitances()
    vdd = hand.corner_named("tt")["vdd"]

    # Eq. 13 with Cboot charged to VDD and the single gate capacitance of the budget, which the
    # hand analysis builds from ngspice operating-point capacitances of the kit's devices
    for level in LEVELS:
        v_in = float(level.replace("p", "."))
        simulated = figures[f"vgs_{level}_v"] + v_in
        equation = bootstrap.eq13_gate(c_boot, c_gate, vdd, v_in, vdd)
        print(f"vin {level}: V(g) simulated {simulated:.3f} V, Eq. 13 {equation:.3f} V, "
              f"{(simulated / equation - 1) * 100:+.1f} %")
        assert simulated == pytest.approx(equation, rel=EQ13_TOLERANCE)


def test_eq13_capacitances_read():
    c_gate, c_boot = hand_eq13_capacitances()
    print(f"Eq. 13 gate {c_gate * 1e15:.1f} fF, Cboot {c_boot * 1e15:.1f} fF")
    assert 50e-15 < c_gate < c_boot
    with pytest.raises(HandError, match="no Eq. 13 gate capacitance for nokit@27C"):
        hand_eq13_capacitances("nokit@27C")


def test_precharge_reaches_vdd(bench_log):
    figures = read_vgs_figures(bench_log)
    vdd = hand.corner_named("tt")["vdd"]
    print(f"V(g) at the fall of VS2: {figures['vg_precharge_v']:.3f} V against VDD {vdd} V")
    assert figures["vg_precharge_v"] == pytest.approx(vdd, abs=PRECHARGE_TOLERANCE_V)


def test_xschem_netlist_runs_as_written(netlist):
    corner = hand.corner_named("tt")
    deck = "\n".join([f"{CELL} as xschem writes it, a short run in hold",
                      f".lib cornerMOShv.lib mos_{corner['process']}", ".lib cornerCAP.lib cap_typ",
                      ".lib cornerRES.lib res_typ", netlist,
                      "Vdd vdd 0 3.3", "Ven en 0 3.3", "Vclk clk 0 3.3", "Vin vin 0 1.65",
                      f"Xdut vin vout clk en vdd 0 {CELL}",
                      # start the nodes that nothing holds in hold and hint the rest, as the benches
                      # do, because a plain operating point of hold found no solution
                      ".ic v(vout)=1.65 v(xdut.p)=0.64 v(xdut.nx)=0",
                      ".nodeset " + " ".join(f"v(xdut.{node})={level}" for node, level in HOLD_STATE.items()
                                             if node not in ("p", "nx")),
                      ".control", "set num_threads=1", "tran 0.1n 2n", ".endc", ".end"]) + "\n"
    with tempfile.TemporaryDirectory(prefix="th_op_") as folder:
        hand.run_batch(deck, folder)


# Conventional switch

CONV = "track_hold_conv"
CONV_LEFT_OUT = {"XMa", "XMblk", "XCp", "XMNsense", "XMPkeep", "xgsb", "xgd", "xvs1"}
CONV_NODES = tuple(node for node in NODES if node != "p")


@pytest.fixture(scope="module")
def conv_netlist(tmp_path_factory):
    return xschem_netlist(CONV, tmp_path_factory.mktemp("xschem_conv"))


def test_conv_schematic_differs_only_in_the_precharge(netlist, conv_netlist):
    ports, conv = check_block(conv_netlist, CONV)
    assert ports == symbol_ports(XSCHEM / f"{CONV}.sym") == symbol_ports(XSCHEM / f"{CELL}.sym")
    check_rated_lengths(conv, CONV)
    check_cell_multipliers(conv, CONV)
    check_nodes(conv, CONV, CONV_NODES)
    _, full = check_block(netlist)
    by_name = {name: (model, nets, parameters) for name, model, nets, parameters in full}
    conv_by_name = {name: (model, nets, parameters) for name, model, nets, parameters in conv}
    print(f"left out: {' '.join(sorted(set(by_name) - set(conv_by_name)))}")
    assert set(by_name) - set(conv_by_name) == CONV_LEFT_OUT
    assert set(conv_by_name) - set(by_name) == set()

    # every shared device keeps its nets and size, and VS2 comes from an inverter on hbx
    changed = [name for name in conv_by_name if conv_by_name[name] != by_name[name]]
    print(f"changed: {' '.join(changed)}")
    assert changed == ["xvs2"]
    assert conv_by_name["xvs2"][:2] == ("inverter", ["hbx", "vs2", "vdd", "vss"])
    assert by_name["xvs2"][:2] == ("nand2", ["hbx", "vs1", "vs2", "vdd", "vss"])


def conv_deck(corner, netlist):
    """vgs.sp on the conventional switch, without the start values of the nodes it does not have."""
    text = bench_deck(corner, netlist).replace(" track_hold\n", f" {CONV}\n")
    absent = ("p", "vs1", "gs", "gd", "gsb")
    text = re.sub(r"\s*v\(xdut_\w+\.(" + "|".join(absent) + r")\)=\S+", "", text)
    # the pre-charge level is not defined without Ma; leave its measures out
    return "\n".join(line for line in text.splitlines() if "vg_precharge" not in line and "gates[" not in line
                     and "gates =" not in line) + "\n"


def hand_precharge_gain(corner, v_in, side_um=21.04):
    """Gate drive of the pre-charged switch minus the conventional one at equal Cboot, from the budget."""
    import sizing  # noqa: E402
    figures = sizing.Devices(corner, sizing.Sizes())
    c_boot = sizing.cmim_value(side_um, corner)
    precharged, _ = sizing.gate_voltage(figures, c_boot, v_in)
    conventional, _ = sizing.gate_voltage(figures, c_boot, v_in, gate_precharged=False)
    return precharged - conventional


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: in track_hold_conv, MPclamp and MNcas lift g from 0 V to 1.85 V at tt between the fall of VS2 "
    "and the fall of x (about 1 ns), the path of DR6, so the conventional schematic is partly pre-charged and its "
    "gate drive at 3.05 V is only 39 mV below track_hold's, against 120 mV in the budget of analysis/sizing.py"))
def test_conv_gate_drive_below_the_precharged(conv_netlist, bench_log):
    corner = hand.corner_named("tt")
    with tempfile.TemporaryDirectory(prefix="vgs_conv_") as folder:
        log = hand.run_batch(conv_deck(corner, conv_netlist), folder, timeout=900)
    conv = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(vgs_\w+_v)\s*=\s*(\S+)", line)
        if match:
            conv[match.group(1)] = value_of(match.group(2), line)
    full = read_vgs_figures(bench_log)
    gains = {level: full[f"vgs_{level}_v"] - conv[f"vgs_{level}_v"] for level in LEVELS}
    for level in LEVELS:
        print(f"vin {level}: pre-charged {full[f'vgs_{level}_v']:.3f} V, conventional {conv[f'vgs_{level}_v']:.3f} V, "
              f"gain {gains[level] * 1e3:.0f} mV")
        assert gains[level] > 0

    # the pre-charge saves the charge that the loads on g would take from 0 V to VDD; at the
    # sizing level of 3.05 V the schematic's gain must match the budget's within 40 %, which a
    # factor of 2 or a sign misses (the budget's junction tables stop at 0 V of reverse bias, which
    # the conventional switch passes at the low levels)
    hand_gain = hand_precharge_gain(corner, 3.05)
    print(f"hand gain at 3.05 V: {hand_gain * 1e3:.0f} mV")
    assert gains["3p05"] == pytest.approx(hand_gain, rel=0.4)
