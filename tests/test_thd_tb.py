# THD testbench schematic and its xschem netlist

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "spice" / "thd_tb.spice"
SCHEMATIC = ROOT / "xschem" / "thd_tb.sch"
sys.path.insert(0, str(ROOT / "xschem"))

import thd_tb_sch  # noqa: E402
from primitive_runs import spice_lines  # noqa: E402
from test_track_hold_netlist import value_of  # noqa: E402

# The specification's row thd
PERIOD_S = 100e-9
INPUT_HZ = 7 / 64 / PERIOD_S
AMPLITUDE_V = 1.4
MIDSCALE_V = 1.65
LOAD_F = 20e-15
SOURCE_OHM = 50
RECORD = 64

# cap_cmim at cap_typ in the kit's models: 1.5 fF/um2 of area and 0.04 fF/um of perimeter
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_EDGE_F_PER_UM = 0.04e-15
LOAD_TOLERANCE = 0.03


class StimulusError(AssertionError):
    pass


def element(lines, name):
    found = [line for line in lines if line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise StimulusError(f"expected one {name} line, found {len(found)}")
    return found[0]


def source_arguments(line, kind):
    match = re.search(rf"\b{kind}\s*\(([^)]*)\)", line, re.I)
    if not match:
        raise StimulusError(f"no {kind}(...) in: {line}")
    return match.group(1).split()


def stimulus(text):
    """The stimulus of the testbench netlist as numbers, refusing one that lacks a part."""
    lines = spice_lines(text)
    figures = {}

    # clock: high for the first 50 ns, then low, period and edges
    high, low, delay, rise, fall, width, period = source_arguments(element(lines, "Vclk"), "pulse")
    if (high.lower(), value_of(low, "clock low")) != ("{vdd}", 0):
        raise StimulusError(f"clock is not {{vdd}} then 0: {high} {low}")
    figures["clock_period"] = value_of(period, "clock period")
    figures["clock_delay"] = value_of(delay, "clock delay")
    figures["clock_edges"] = (value_of(rise, "rise"), value_of(fall, "fall"))
    figures["clock_low"] = value_of(width, "width") + value_of(rise, "rise")

    # sine source through rs into the block's input
    offset, amplitude, frequency, *_ = source_arguments(element(lines, "Vsrc"), "sin")
    figures["offset"] = value_of(offset, "offset")
    figures["amplitude"] = value_of(amplitude, "amplitude")
    figures["frequency"] = value_of(frequency, "frequency")
    resistor = element(lines, "Rsrc").split()
    if resistor[1:4] != ["src", "vin", "{rs}"]:
        raise StimulusError(f"source resistance is not {{rs}} from src to vin: {' '.join(resistor)}")
    params = [match for line in lines for match in re.findall(r"\.param\s+rs\s*=\s*(\S+)", line, re.I)]
    if len(params) != 1:
        raise StimulusError(f"expected one .param rs, found {len(params)}")
    figures["rs"] = value_of(params[0], "rs")

    # block and probe load
    dut = element(lines, "xdut").split()
    if dut[1:] != ["vin", "vout", "clk", "en", "vdd", "0", "track_hold"]:
        raise StimulusError(f"xdut is not track_hold on vin vout clk en vdd 0: {' '.join(dut)}")
    load = element(lines, "XCload").split()
    sizes = dict(word.split("=", 1) for word in load[4:] if "=" in word)
    if load[1:4] != ["vout", "0", "cap_cmim"] or "w" not in sizes or "l" not in sizes:
        raise StimulusError(f"no cap_cmim from vout to ground: {' '.join(load)}")
    width_um, length_um = value_of(sizes["w"], "w") * 1e6, value_of(sizes["l"], "l") * 1e6
    figures["load"] = CMIM_AREA_F_PER_UM2 * width_um * length_um + CMIM_EDGE_F_PER_UM * 2 * (width_um + length_um)

    # supply and enable at VDD
    for name, net in (("Vsupply", "vdd"), ("Ven", "en")):
        if element(lines, name).split()[1:4] != [net, "0", "{vdd}"]:
            raise StimulusError(f"{name} is not {{vdd}} on {net}")

    # reads of the held samples
    reads = [re.search(r"let read_at = (\S+) \+ k \* (\S+)", line) for line in lines]
    reads = [match for match in reads if match]
    loops = [re.fullmatch(r"while k < (\d+)", line) for line in lines]
    loops = [match for match in loops if match]
    if len(reads) != 1 or len(loops) != 1:
        raise StimulusError("no single read loop of the held samples")
    figures["first_read"] = value_of(reads[0].group(1), "first read")
    figures["read_step"] = value_of(reads[0].group(2), "read step")
    figures["samples"] = int(loops[0].group(1))
    figures["threads"] = [line for line in lines if re.fullmatch(r"set num_threads\s*=\s*1", line)]
    return figures


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make netlists")
    return NETLIST.read_text()


def test_netlist_holds_the_stimulus(netlist):
    figures = stimulus(netlist)
    print(figures)
    assert figures["clock_period"] == pytest.approx(PERIOD_S, rel=1e-9)
    assert figures["clock_delay"] == pytest.approx(50e-9, rel=1e-9)
    assert figures["clock_edges"] == (pytest.approx(0.1e-9), pytest.approx(0.1e-9))
    assert figures["clock_low"] == pytest.approx(PERIOD_S / 2, rel=1e-9)
    assert figures["frequency"] == pytest.approx(INPUT_HZ, rel=1e-9)
    assert figures["amplitude"] == pytest.approx(AMPLITUDE_V, rel=1e-9)
    assert figures["offset"] == pytest.approx(MIDSCALE_V, rel=1e-9)
    assert figures["rs"] == SOURCE_OHM
    assert figures["load"] == pytest.approx(LOAD_F, rel=LOAD_TOLERANCE)
    assert figures["threads"]


def test_samples_read_after_the_settling_period(netlist):
    # the clock falls (track) at 50 ns + n periods; sample 1 is held from the edge at 200 ns
    figures = stimulus(netlist)
    assert figures["samples"] == RECORD
    assert figures["read_step"] == pytest.approx(PERIOD_S, rel=1e-9)
    next_fall = 50e-9 + 2 * PERIOD_S
    assert next_fall - 0.5e-9 <= figures["first_read"] < next_fall
    assert figures["first_read"] > 200e-9 + PERIOD_S / 4


@pytest.mark.parametrize("old, new, message", [
    ("sin(1.65 1.4 1093750 ", "sin(1.65 1.4 1100000 ", None),
    ("Rsrc src vin {rs}", "Rsrc src vin 50", "not {rs}"),
    ("Vclk clk 0 pulse(", "Vclock clk 0 pulse(", "one Vclk line, found 0"),
    (".param rs=50", "* no rs", "one .param rs, found 0"),
], ids=["frequency", "fixed_resistance", "no_clock", "no_rs"])
def test_changed_stimulus_caught(netlist, old, new, message):
    assert old in netlist
    changed = netlist.replace(old, new)
    if message is None:
        assert stimulus(changed)["frequency"] != pytest.approx(INPUT_HZ, rel=1e-9)
    else:
        with pytest.raises(StimulusError, match=re.escape(message)):
            stimulus(changed)


def test_schematic_is_the_generator_output():
    assert SCHEMATIC.read_text() == thd_tb_sch.schematic(), "run xschem/thd_tb_sch.py again"


def test_start_state_in_one_block(netlist):
    lines = netlist.splitlines()
    start = lines.index("* START STATE OF THE BLOCK: node names of xschem/track_hold.sch, change them with the block")
    end = lines.index("* END OF THE START STATE")
    inside = [line for line in lines[start:end] if line.startswith((".ic", ".nodeset"))]
    outside = [line for line in lines[:start] + lines[end:] if line.lower().startswith((".ic", ".nodeset"))]
    assert len(inside) == 2 and not outside


# Active current testbench: the same stimulus over 16 periods

ACTIVE_NETLIST = ROOT / "build" / "spice" / "active_tb.spice"
ACTIVE_SCHEMATIC = ROOT / "xschem" / "active_tb.sch"
ACTIVE_PERIODS = 16


def current_window(text):
    """The from and to instants of the supply current average, and the stop of the run."""
    lines = spice_lines(text)
    windows = [re.search(r"meas tran i_supply avg i\(vsupply\) from=(\S+) to=(\S+)", line) for line in lines]
    windows = [match for match in windows if match]
    stops = [re.fullmatch(r"tran \S+ (\S+) 0 \S+", line) for line in lines]
    stops = [match for match in stops if match]
    if len(windows) != 1 or len(stops) != 1:
        raise StimulusError(f"expected one supply average and one tran, found {len(windows)} and {len(stops)}")
    start, stop = (value_of(value, "window") for value in windows[0].groups())
    return start, stop, value_of(stops[0].group(1), "tran stop")


@pytest.fixture(scope="module")
def active_netlist():
    if not ACTIVE_NETLIST.exists():
        pytest.fail(f"{ACTIVE_NETLIST} is missing; run make netlists")
    return ACTIVE_NETLIST.read_text()


def test_active_schematic_is_the_generator_output():
    assert ACTIVE_SCHEMATIC.read_text() == thd_tb_sch.schematic("active_tb"), "run xschem/thd_tb_sch.py again"


def test_active_averages_16_periods_after_settling(active_netlist):
    start, stop, run_stop = current_window(active_netlist)
    print(f"supply current from {start * 1e9:.1f} ns to {stop * 1e9:.1f} ns, run to {run_stop * 1e9:.1f} ns")
    assert start == pytest.approx(50e-9 + PERIOD_S, rel=1e-9)
    assert stop - start == pytest.approx(ACTIVE_PERIODS * PERIOD_S, rel=1e-9)
    assert run_stop >= stop


def test_active_has_the_thd_stimulus_and_no_samples(netlist, active_netlist):
    for name in ("Vclk", "Vsrc", "Rsrc", "XCload", "xdut"):
        assert element(spice_lines(active_netlist), name) == element(spice_lines(netlist), name)
    assert "wrdata" not in active_netlist


def test_active_window_refused_when_missing(active_netlist):
    with pytest.raises(StimulusError, match="expected one supply average"):
        current_window(active_netlist.replace("meas tran i_supply", "* no average"))
