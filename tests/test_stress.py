# Device stress post script

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "benches"))

import primitive_hand as hand  # noqa: E402
import stress  # noqa: E402

STEP = 10e-12


def write_raw(path, time, nodes):
    """An ngspice ASCII raw file of one transient plot with the given node waves."""
    names = list(nodes)
    lines = ["Title: * stress case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names, start=1)]
    lines.append("Values:")
    for index, moment in enumerate(time):
        lines.append(f" {index}\t{moment:.15e}")
        lines += [f"\t{nodes[name][index]:.15e}" for name in names]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def steady(tmp_path, netlist, levels, points=3):
    """Run the script on DC levels held for a few 10 ps steps."""
    time = [index * STEP for index in range(points)]
    raw = write_raw(tmp_path / "case.raw", time, {name: [value] * points for name, value in levels.items()})
    return figures(stress.run(raw, [CASES / netlist]))


def figures(lines):
    for line in lines:
        print(line)
    values, notes = {}, []
    for line in lines:
        if line.startswith("#"):
            notes.append(line)
        else:
            name, _, value = line.partition(" = ")
            values[name] = float(value)
    return values, notes


def note(notes, figure):
    return next(line for line in notes if line.startswith(f"# {figure} at "))


# Limits

@pytest.mark.parametrize("level, past", [(3.605, True), (3.595, False)])
def test_gate_just_past_and_inside_limit(tmp_path, level, past):
    values, notes = steady(tmp_path, "stress_single.sp", {"d": 0.0, "g": level, "s": 0.0, "b": 0.0})
    assert values["vgs_max_v"] == pytest.approx(level, abs=1e-6)
    assert stress.exceeds(values["vgs_max_v"], stress.STRESS_LIMIT_V) is past
    assert ("# past 3.6 V: xdut.xm1" in notes) is past


@pytest.mark.parametrize("level, past", [(3.605, True), (3.595, False)])
def test_drain_just_past_and_inside_limit(tmp_path, level, past):
    values, _ = steady(tmp_path, "stress_single.sp", {"d": level, "g": level / 2, "s": 0.0, "b": 0.0})
    assert values["vds_max_v"] == pytest.approx(level, abs=1e-6)
    assert stress.exceeds(values["vds_max_v"], stress.STRESS_LIMIT_V) is past


@pytest.mark.parametrize("level, above", [(3.305, True), (3.295, False)])
def test_just_past_and_inside_rating(tmp_path, level, above):
    values, notes = steady(tmp_path, "stress_single.sp", {"d": level, "g": 1.0, "s": 0.0, "b": 0.0})
    assert values["v_rated_max_v"] == pytest.approx(level, abs=1e-6)
    assert stress.exceeds(values["v_rated_max_v"], stress.RATED_V) is above
    assert values["t_above_rated_ns"] == pytest.approx(0.020 if above else 0.0, abs=1e-6)
    assert any(line.startswith("# above 3.3 V: xdut.xm1 peak 3.3050 V") for line in notes) is above


# Worst device and worst pin

@pytest.mark.parametrize("first, second, worst", [(3.4, 3.1, "xdut.xm1"), (3.1, 3.4, "xdut.xm2")])
def test_unequal_devices(tmp_path, first, second, worst):
    values, notes = steady(tmp_path, "stress_pair.sp", {"n1": first, "n2": second, "n3": second, "n4": first})
    print(f"gate of xm1 {second} V, drain of xm1 {first} V: worst {worst}")
    assert values["vds_max_v"] == pytest.approx(3.4, abs=1e-6)
    assert note(notes, "vds_max_v").startswith(f"# vds_max_v at {worst},")
    other = "xdut.xm2" if worst == "xdut.xm1" else "xdut.xm1"
    assert note(notes, "vgs_max_v").startswith(f"# vgs_max_v at {other},")
    assert note(notes, "vgs_max_v").endswith("t = 0.0000 ns")


@pytest.mark.parametrize("drain, source, pin", [(-0.4, 0.2, "gate to drain"), (0.2, -0.4, "gate to source")])
def test_gate_to_drain_against_gate_to_source(tmp_path, drain, source, pin):
    values, notes = steady(tmp_path, "stress_single.sp", {"d": drain, "g": 3.0, "s": source, "b": -0.4})
    assert values["vgs_max_v"] == pytest.approx(3.4, abs=1e-6)
    assert f", {pin}," in note(notes, "vgs_max_v")


def test_gate_below_its_drain_counts(tmp_path):
    values, notes = steady(tmp_path, "stress_single.sp", {"d": 3.5, "g": 0.0, "s": 0.2, "b": 0.0})
    assert values["vgs_max_v"] == pytest.approx(3.5, abs=1e-6)
    assert ", gate to drain," in note(notes, "vgs_max_v")


@pytest.mark.parametrize("first, second, longest", [(4, 2, "xdut.xm1"), (2, 4, "xdut.xm2")])
def test_longest_time_above_rating(tmp_path, first, second, longest):
    points = 8
    time = [index * STEP for index in range(points)]
    waves = {"n1": [3.4 if index < first else 1.0 for index in range(points)], "n2": [0.0] * points,
             "n3": [3.4 if index < second else 1.0 for index in range(points)], "n4": [0.0] * points}
    values, notes = figures(stress.run(write_raw(tmp_path / "case.raw", time, waves), [CASES / "stress_pair.sp"]))

    # take three full steps and one half step for four points above
    expected = (max(first, second) - 0.5) * STEP * 1e9
    assert values["t_above_rated_ns"] == pytest.approx(expected, abs=1e-6)
    assert notes[[line.startswith("# t_above_rated_ns") for line in notes].index(True)].endswith(longest)


def test_time_above_rating_by_hand(tmp_path):
    time = [index * STEP for index in range(5)]
    waves = {"d": [0.0] * 5, "g": [0.0, 3.4, 3.5, 3.2, 0.0], "s": [0.0] * 5, "b": [0.0] * 5}
    values, notes = figures(stress.run(write_raw(tmp_path / "case.raw", time, waves), [CASES / "stress_single.sp"]))

    # take half of the steps into and out of the points above, and the step between them
    assert values["t_above_rated_ns"] == pytest.approx(0.020, abs=1e-6)
    assert values["v_rated_max_v"] == pytest.approx(3.5, abs=1e-6)
    assert note(notes, "vgs_max_v").endswith("t = 0.0200 ns")


@pytest.mark.parametrize("level, counted", [(3.3009, False), (3.3011, True)])
def test_rail_level_within_resolution(tmp_path, level, counted):
    values, notes = steady(tmp_path, "stress_single.sp", {"d": level, "g": 1.0, "s": 0.0, "b": 0.0})

    # the peak is the figure itself; the time and the list above the rating count only excess past
    # 1 mV, because a device on the 3.3 V rails sits a few microvolts over the rating in the solution
    assert values["v_rated_max_v"] == pytest.approx(level, abs=1e-6)
    assert values["t_above_rated_ns"] == pytest.approx(0.020 if counted else 0.0, abs=1e-6)
    assert any(line.startswith("# above 3.3 V: xdut.xm1") for line in notes) is counted


# Split into the steady part and the stepped part

@pytest.mark.parametrize("early, late", [(3.45, 3.15), (3.15, 3.45)])
def test_split_judges_each_part(tmp_path, early, late):
    points = 6
    time = [index * STEP for index in range(points)]
    gate = [early if index < 3 else late for index in range(points)]
    waves = {"d": [0.0] * points, "g": gate, "s": [0.0] * points, "b": [0.0] * points}
    raw = write_raw(tmp_path / "case.raw", time, waves)
    values, notes = figures(stress.run(raw, [CASES / "stress_single.sp"], split=2.5 * STEP))
    print(f"before the split {early} V, after it {late} V")
    assert values["vgs_max_v"] == pytest.approx(early, abs=1e-6)
    assert values["step_vgs_max_v"] == pytest.approx(late, abs=1e-6)
    assert note(notes, "step_vgs_max_v").endswith(f"t = {3 * STEP * 1e9:.4f} ns")
    assert sum(line.startswith("# sg13_hv devices") for line in notes) == 1


@pytest.mark.parametrize("split, message", [(-1e-12, "lies outside the run"), (6 * STEP, "lies outside the run"),
                                            (0.5 * STEP, "fewer than two time points"),
                                            (4.5 * STEP, "fewer than two time points")])
def test_split_refused(tmp_path, split, message):
    time = [index * STEP for index in range(6)]
    waves = {"d": [0.0] * 6, "g": [1.0] * 6, "s": [0.0] * 6, "b": [0.0] * 6}
    raw = write_raw(tmp_path / "case.raw", time, waves)
    with pytest.raises(stress.StressError, match=message):
        stress.run(raw, [CASES / "stress_single.sp"], split=split)


def test_device_nodes_for_the_save_list():
    nodes = stress.device_nodes([CASES / "stress_two_level.sp"], p_nodes=["xdut.t"])
    print(" ".join(nodes))
    assert nodes == ["vbias", "vdd", "vin", "xdut.t", "xdut.xcore.mid"]
    with pytest.raises(stress.StressError):
        stress.device_nodes([CASES / "stress_no_devices.sp"])


# Junctions

JUNCTION_REST = {"dn": 0.0, "sn": 0.0, "bn": 0.0, "dp": 3.3, "sp": 3.3, "w": 3.3, "g": 0.0}


@pytest.mark.parametrize("levels, value, where", [
    ({"bn": 0.3}, 0.3, "xdut.xmn, drain junction"),
    ({"bn": 0.3, "dn": 0.2, "sn": -0.1}, 0.4, "xdut.xmn, source junction"),
    ({"w": 3.0, "sp": 3.4}, 0.4, "xdut.xmp, source junction"),
    ({"w": 3.0, "dp": 3.45, "sp": 3.1}, 0.45, "xdut.xmp, drain junction"),
])
def test_forward_bias_sense(tmp_path, levels, value, where):
    values, notes = steady(tmp_path, "stress_junctions.sp", JUNCTION_REST | levels)
    assert values["forward_max_v"] == pytest.approx(value, abs=1e-6)
    assert note(notes, "forward_max_v").startswith(f"# forward_max_v at {where},")


def test_reverse_bias_is_negative(tmp_path):
    levels = {"dn": 0.0, "sn": 0.0, "bn": -0.3, "dp": 3.0, "sp": 3.0, "w": 3.3, "g": 0.0}
    values, _ = steady(tmp_path, "stress_junctions.sp", levels)
    assert values["forward_max_v"] == pytest.approx(-0.3, abs=1e-6)


# Hierarchy

def test_two_level_hierarchy():
    devices, others = stress.flatten(stress.read_netlist([CASES / "stress_two_level.sp"]))
    for device in devices:
        print(device.name, device.kind, device.nodes)
    assert [(device.name, device.kind, device.nodes) for device in devices] == [
        ("xdut.xcore.xmn", "nmos", {"d": "xdut.t", "g": "vin", "s": "xdut.xcore.mid", "b": "0"}),
        ("xdut.xcore.xmp", "pmos", {"d": "xdut.t", "g": "vin", "s": "vdd", "b": "vdd"}),
        ("xdut.xcore.xmt", "nmos", {"d": "xdut.xcore.mid", "g": "vbias", "s": "0", "b": "0"}),
    ]
    assert others == {"cap_cmim": 1, "rppd": 1}


def test_cells_split_over_two_netlists():
    devices, _ = stress.flatten(stress.read_netlist([CASES / "stress_core_cells.sp", CASES / "stress_undefined.sp"]))
    assert [(device.name, device.nodes) for device in devices] == [("xdut.xm1", {"d": "out", "g": "in", "s": "0", "b": "0"})]


@pytest.mark.parametrize("first, second, worst", [(3.55, 3.45, "xdut.p"), (3.45, 3.55, "xcopy.p")])
def test_p_over_vdd(tmp_path, first, second, worst):
    time = [index * STEP for index in range(3)]
    waves = {"d": [0.0] * 3, "g": [1.0] * 3, "s": [0.0] * 3, "b": [0.0] * 3,
             "xdut.p": [3.3, first, 3.2], "xcopy.p": [3.3, second, 3.2], "vdd": [3.3, 3.3, 3.1]}
    raw = write_raw(tmp_path / "case.raw", time, waves)
    values, notes = figures(stress.run(raw, [CASES / "stress_single.sp"], p_nodes=["xdut.p", "xcopy.p"]))
    assert values["p_over_vdd_v"] == pytest.approx(0.25, abs=1e-6)
    assert note(notes, "p_over_vdd_v") == f"# p_over_vdd_v at {worst}, t = 0.0100 ns"
    with pytest.raises(stress.StressError, match="'xdut.q' for p_over_vdd_v is not in the raw data"):
        stress.run(raw, [CASES / "stress_single.sp"], p_nodes=["xdut.p", "xdut.q"])


# Time steps

def test_10ps_step_accepted():
    values, notes = figures(stress.run(CASES / "stress_step_10ps_raw.txt", [CASES / "stress_single.sp"]))
    assert "# t_above_rated_ns: no device above 3.3 V" in notes
    assert values["vgs_max_v"] == pytest.approx(3.0, abs=1e-6)
    assert values["vds_max_v"] == pytest.approx(3.0, abs=1e-6)


def test_step_just_past_10ps_refused(tmp_path):
    time = [0.0, 10e-12, 20.01e-12]
    raw = write_raw(tmp_path / "case.raw", time, {"d": [0.0] * 3, "g": [1.0] * 3, "s": [0.0] * 3, "b": [0.0] * 3})
    with pytest.raises(stress.StressError, match=r"largest time step 10\.010 ps"):
        stress.run(raw, [CASES / "stress_single.sp"])


def test_11ps_step_refused():
    with pytest.raises(stress.StressError, match=r"largest time step 11\.000 ps .* exceeds 10 ps"):
        stress.run(CASES / "stress_step_11ps_raw.txt", [CASES / "stress_single.sp"])


# Inputs that must fail

def test_missing_node(tmp_path):
    time = [index * STEP for index in range(3)]
    raw = write_raw(tmp_path / "case.raw", time, {"n1": [1.0] * 3, "n2": [1.0] * 3, "n4": [1.0] * 3})
    with pytest.raises(stress.StressError, match="device xdut.xm2 pin d: node 'n3' is not in the raw data"):
        stress.run(raw, [CASES / "stress_pair.sp"])


def test_garbled_raw():
    with pytest.raises(stress.StressError, match="line 27: '2.0000000000O0000e\\+00' is not a number"):
        stress.run(CASES / "stress_garbled_raw.txt", [CASES / "stress_single.sp"])


def test_small_blocks_read_alike(monkeypatch):
    whole = stress.run(CASES / "stress_step_10ps_raw.txt", [CASES / "stress_single.sp"])
    monkeypatch.setattr(stress, "CHUNK_CHARACTERS", 7)
    assert stress.run(CASES / "stress_step_10ps_raw.txt", [CASES / "stress_single.sp"]) == whole
    with pytest.raises(stress.StressError, match="line 27: '2.0000000000O0000e\\+00' is not a number"):
        stress.run(CASES / "stress_garbled_raw.txt", [CASES / "stress_single.sp"])


def test_second_plot_refused(tmp_path):
    text = (CASES / "stress_step_10ps_raw.txt").read_text()
    (tmp_path / "two.raw").write_text(text + text)
    with pytest.raises(stress.StressError, match=f"line {text.count(chr(10)) + 1}: a second plot starts here"):
        stress.run(tmp_path / "two.raw", [CASES / "stress_single.sp"])


def test_operating_point_refused(tmp_path):
    text = (CASES / "stress_step_10ps_raw.txt").read_text().replace("Transient Analysis", "Operating Point")
    (tmp_path / "op.raw").write_text(text)
    with pytest.raises(stress.StressError, match="the plot is 'Operating Point', not a transient analysis"):
        stress.run(tmp_path / "op.raw", [CASES / "stress_single.sp"])


def test_raw_cut_short(tmp_path):
    text = (CASES / "stress_step_10ps_raw.txt").read_text()
    (tmp_path / "cut.raw").write_text(text[:text.rindex(" 3\t")])
    with pytest.raises(stress.StressError, match="18 numbers after 'Values:', expected 24"):
        stress.run(tmp_path / "cut.raw", [CASES / "stress_single.sp"])


def test_garbled_header(tmp_path):
    text = (CASES / "stress_step_10ps_raw.txt").read_text().replace("\t3\tv(s)\tvoltage", "\tv(s)")
    (tmp_path / "header.raw").write_text(text)
    with pytest.raises(stress.StressError, match="variable 3 is garbled"):
        stress.run(tmp_path / "header.raw", [CASES / "stress_single.sp"])


def test_time_running_backwards(tmp_path):
    raw = write_raw(tmp_path / "case.raw", [0.0, 10e-12, 5e-12], {"d": [0.0] * 3, "g": [1.0] * 3, "s": [0.0] * 3, "b": [0.0] * 3})
    with pytest.raises(stress.StressError, match="time runs backwards after 0.010000 ns"):
        stress.run(raw, [CASES / "stress_single.sp"])


def test_binary_raw(tmp_path):
    text = (CASES / "stress_step_10ps_raw.txt").read_text()
    (tmp_path / "binary.raw").write_text(text[:text.index("Values:")] + "Binary:\n")
    with pytest.raises(stress.StressError, match="binary raw file; 'set filetype=ascii'"):
        stress.run(tmp_path / "binary.raw", [CASES / "stress_single.sp"])


def test_no_time_points(tmp_path):
    raw = write_raw(tmp_path / "case.raw", [], {"d": [], "g": [], "s": [], "b": []})
    with pytest.raises(stress.StressError, match="no time points"):
        stress.run(raw, [CASES / "stress_single.sp"])


def test_one_time_point(tmp_path):
    raw = write_raw(tmp_path / "case.raw", [0.0], {"d": [0.0], "g": [1.0], "s": [0.0], "b": [0.0]})
    with pytest.raises(stress.StressError, match="1 time point, too few"):
        stress.run(raw, [CASES / "stress_single.sp"])


def test_empty_device_list():
    with pytest.raises(stress.StressError, match="hold no sg13_hv_nmos or sg13_hv_pmos"):
        stress.run(CASES / "stress_step_10ps_raw.txt", [CASES / "stress_no_devices.sp"])


def test_undefined_cell():
    with pytest.raises(stress.StressError, match="'track_hold_core', which no netlist given defines"):
        stress.run(CASES / "stress_step_10ps_raw.txt", [CASES / "stress_undefined.sp"])


def test_missing_files(tmp_path):
    with pytest.raises(stress.StressError, match="netlist missing or unreadable"):
        stress.run(CASES / "stress_step_10ps_raw.txt", [tmp_path / "absent.sp"])
    with pytest.raises(stress.StressError, match="raw file missing or unreadable"):
        stress.run(tmp_path / "absent.raw", [CASES / "stress_single.sp"])


def test_empty_raw(tmp_path):
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(stress.StressError, match="holds no plot"):
        stress.run(tmp_path / "empty.raw", [CASES / "stress_single.sp"])


def test_command_line_exit_status():
    script = [sys.executable, str(ROOT / "benches" / "stress.py")]
    good = subprocess.run(script + ["--raw", str(CASES / "stress_step_10ps_raw.txt"), str(CASES / "stress_single.sp")],
                          capture_output=True, text=True)
    print(good.stdout)
    assert good.returncode == 0 and "vgs_max_v = 3.0000" in good.stdout
    bad = subprocess.run(script + ["--raw", str(CASES / "stress_garbled_raw.txt"), str(CASES / "stress_single.sp")],
                         capture_output=True, text=True)
    print(bad.stderr)
    assert bad.returncode != 0 and bad.stdout == "" and "is not a number" in bad.stderr
    absent = subprocess.run(script + ["--raw", str(CASES / "stress_step_10ps_raw.txt"), "--p-node", "xdut.p",
                                      str(CASES / "stress_single.sp")], capture_output=True, text=True)
    print(absent.stderr)
    assert absent.returncode != 0 and "'xdut.p' for p_over_vdd_v is not in the raw data" in absent.stderr


# Hand point on a kit run

HAND_DECK = """* stress hand point, an analysis bench with ideal sources, a resistor and a load capacitor
.lib cornerMOShv.lib mos_tt
.subckt probe top g b
r1 top d 10k
c1 d 0 100f
xm1 d g 0 b sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends
vdd vdd 0 3.0
vg g 0 pwl(0 0 100p 0 200p 3.7 250p 3.7 350p 0)
vb b 0 pwl(0 0 400p 0 450p 0.3)
vp p 0 pwl(0 0 500p 0 520p 3.2)
xdut vdd g b probe
.tran 1p 600p 0 1p
.meas tran vd_max max v(xdut.d)
.control
set num_threads=1
set rndseed=1
set filetype=ascii
save all
run
write stress.raw all
.endc
.end
"""


def test_hand_point_on_kit_run(tmp_path):
    log = hand.run_batch(HAND_DECK, tmp_path)
    lines = stress.run(tmp_path / "stress.raw", [tmp_path / "deck.sp"], p_nodes=["p"])
    values, notes = figures(lines)

    # take the crossings of 3.3 V on the 100 ps ramps to and from 3.7 V
    rise = 100e-12 + 100e-12 * 3.3 / 3.7
    fall = 250e-12 + 100e-12 * (3.7 - 3.3) / 3.7
    print(f"hand: vgs_max 3.7 V, time above 3.3 V {(fall - rise) * 1e12:.2f} ps")
    assert values["vgs_max_v"] == pytest.approx(3.7, abs=1e-4)
    assert values["v_rated_max_v"] == pytest.approx(3.7, abs=1e-4)
    assert note(notes, "vgs_max_v").startswith("# vgs_max_v at xdut.xm1, gate to source,")
    assert values["t_above_rated_ns"] == pytest.approx((fall - rise) * 1e9, abs=1e-3)
    assert values["forward_max_v"] == pytest.approx(0.3, abs=1e-4)
    assert note(notes, "forward_max_v").startswith("# forward_max_v at xdut.xm1, source junction,")
    assert values["p_over_vdd_v"] == pytest.approx(0.2, abs=1e-4)

    # compare the drain figure with the simulator's own measure
    measured = float(next(line for line in log.splitlines() if line.startswith("vd_max")).split("=")[1].split()[0])
    print(f"ngspice vd_max {measured:.4f} V, script vds_max_v {values['vds_max_v']:.4f} V")
    assert values["vds_max_v"] == pytest.approx(measured, abs=1e-4)
    assert 2.5 < measured < 3.3


def test_ngspice_error_fails(tmp_path):
    broken = HAND_DECK.replace("sg13_hv_nmos w=1u", "sg13_hv_nmosx w=1u")
    with pytest.raises(hand.HandError, match="ngspice failed"):
        hand.run_batch(broken, tmp_path)
    with pytest.raises(stress.StressError, match="raw file missing"):
        stress.run(tmp_path / "stress.raw", [CASES / "stress_single.sp"])
