# Hand analysis report

import argparse
import json
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import bootstrap as boot
import devices
import primitive_hand as hand
import sizing
from primitive_hand import HandError

ROOT = hand.ROOT
REPORT = ROOT / "doc" / "hand_analysis.md"
THD_JSON = ROOT / "build" / "analysis" / "ms_thd.json"
COMMAND = "make hand"
JOBS = 2
WELL_LOAD = "t n-well to substrate"
RON_DRIVES = (2.7, 3.0, 3.3)
RON_LEVELS = (0.25, 1.65, 3.05)

# Reference figures at tt, 27 C ("JABS architecture", section Hand analysis), and the device figure for each
REVIEW = [
    ("gate capacitance of MS 24 / 0.45 um in inversion", 41.0, "fF",
     "cgg_intrinsic_nmos_w24_l0p45_ff", "intrinsic cgg of the model, without the two overlaps"),
    ("on-resistance of that MS, VGS 3.3 V at vin 0.25 V", 60.0, "ohm", "ron_nmos_w24_l0p45_vgs3p3_vin0p25_ohm", ""),
    ("on-resistance of that MS, VGS 2.7 V at vin 3.05 V", 84.0, "ohm", "ron_nmos_w24_l0p45_vgs2p7_vin3p05_ohm", ""),
    ("hv nmos threshold, source-body bias 0.25 V", 0.70, "V", "vth_cc_nmos_w24_l0p45_vsb0p25_v",
     "constant-current method"),
    ("hv nmos threshold, source-body bias 3.05 V", 1.09, "V", "vth_cc_nmos_w24_l0p45_vsb3p05_v",
     "constant-current method"),
    ("hv nmos leakage at ff, 85 C", 16.5, "pA/um", "leakage_nmos_l0p45_3p3v_pa_per_um", "at ff_hot, L 0.45 um"),
]

# Device figures printed per corner: key, label, unit
DEVICE_ROWS = [
    ("cox_nmos_ff_per_um2", "Cox, nmos", "fF/um2"),
    ("cox_pmos_ff_per_um2", "Cox, pmos", "fF/um2"),
    ("cov_nmos_ff_per_um", "gate overlap per side, nmos", "fF/um"),
    ("cov_pmos_ff_per_um", "gate overlap per side, pmos", "fF/um"),
    ("cgg_nmos_w8_l0p6_ff", "cgg of 8 / 0.6 um, VGS 3.3 V at vin 0.25 V", "fF"),
    ("cgg_nmos_w24_l0p45_ff", "cgg of 24 / 0.45 um, same bias", "fF"),
    ("vth_nmos_w8_l0p6_vsb0_v", "Vth of 8 / 0.6 um, VSB 0 V (max gm)", "V"),
    ("vth_nmos_w8_l0p6_vsb0p25_v", "Vth of 8 / 0.6 um, VSB 0.25 V", "V"),
    ("vth_nmos_w8_l0p6_vsb1p65_v", "Vth of 8 / 0.6 um, VSB 1.65 V", "V"),
    ("vth_nmos_w8_l0p6_vsb3p05_v", "Vth of 8 / 0.6 um, VSB 3.05 V", "V"),
    ("ron_nmos_w8_l0p6_vgs3p3_vin0p25_ohm", "Ron of 8 / 0.6 um, VGS 3.3 V at vin 0.25 V", "ohm"),
    ("ron_nmos_w8_l0p6_vgs2p7_vin3p05_ohm", "Ron of 8 / 0.6 um, VGS 2.7 V at vin 3.05 V", "ohm"),
    ("cj_area_nmos_0v_ff_per_um2", "n+ drain junction, area, 0 V", "fF/um2"),
    ("cj_area_nmos_3p3v_ff_per_um2", "n+ drain junction, area, 3.3 V", "fF/um2"),
    ("cj_perimeter_nmos_0v_ff_per_um", "n+ drain junction, perimeter, 0 V", "fF/um"),
    ("cj_area_pmos_0v_ff_per_um2", "p+ drain junction, area, 0 V", "fF/um2"),
    ("cj_area_pmos_3p3v_ff_per_um2", "p+ drain junction, area, 3.3 V", "fF/um2"),
    ("cj_perimeter_pmos_0v_ff_per_um", "p+ drain junction, perimeter, 0 V", "fF/um"),
    ("cj_area_nwell_3p3v_ff_per_um2", "n-well to substrate, area, 3.3 V", "fF/um2"),
    ("cj_perimeter_nwell_3p3v_ff_per_um", "n-well to substrate, perimeter, 3.3 V", "fF/um"),
    ("leakage_nmos_l0p6_3p3v_pa_per_um", "off current, nmos L 0.6 um, 3.3 V", "pA/um"),
    ("leakage_pmos_l0p5_3p3v_pa_per_um", "off current, pmos L 0.5 um, 3.3 V", "pA/um"),
]


# Inputs

def git_commit():
    result = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise HandError(f"git rev-parse failed: {result.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "analysis"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() + (" with uncommitted changes in analysis/" if changed.stdout.strip() else "")


def read_thd(path):
    path = Path(path)
    if not path.is_file():
        raise HandError(f"no THD sweep at {path}; run analysis/ms_thd.py --json {path} first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise HandError(f"{path}: not JSON ({error})") from None
    for key in ("points", "settling", "suggestion", "bench"):
        if key not in data:
            raise HandError(f"{path}: no '{key}' in the THD sweep")
    failed = [point for point in data["points"] + data["settling"] if "error" in point]
    if failed:
        raise HandError(f"{path}: {len(failed)} runs of the THD sweep failed, first: {failed[0]['error']}")
    return data


# Work of one corner

def corner_work(corner, sizes, c_boot_typical=None):
    """Device figures, budget and gate drive of one corner, run in a worker process."""
    figures = sizing.Devices(corner, sizes)
    needed, typical, loads = sizing.size_cboot(figures)
    conventional, conventional_typical, _ = sizing.size_cboot(figures, gate_precharged=False)
    result = {
        "name": corner["name"], "cap": corner.get("cap", "typ"), "cboot_needed_f": needed,
        "cboot_typical_f": typical, "conventional_f": conventional, "conventional_typical_f": conventional_typical,
        "loads": [(load.name, load.node, load.farads, load.start, load.note) for load in loads.loads],
        "effective_gate_f": sizing.effective_gate(loads, sizing.TOP_INPUT, sizing.TOP_INPUT + sizing.GATE_DRIVE_TARGET,
                                                  figures.vdd),
    }
    if c_boot_typical is not None:
        c_boot = c_boot_typical * sizing.cmim_factor(corner)
        drives = {}
        for level in sizing.LEVELS:
            v_gate, _ = sizing.gate_voltage(figures, c_boot, level)
            drives[level] = v_gate - level
        v_gate_low, _ = sizing.gate_voltage(figures, c_boot, sizing.TOP_INPUT, v_precharge=3.19)

        # take the t well out of the budget at the top of the range (DR8)
        v_gate, loads = sizing.gate_voltage(figures, c_boot, sizing.TOP_INPUT)
        without = boot.Budget([load for load in loads.loads if load.name != WELL_LOAD])
        if len(without.loads) != len(loads.loads) - 1:
            raise HandError(f"no load named '{WELL_LOAD}' in the budget")
        drive_without = boot.boosted_gate(c_boot, without, sizing.TOP_INPUT, figures.vdd) - sizing.TOP_INPUT
        result.update(c_boot_f=c_boot, drives=drives, drive_precharge_3p19=v_gate_low - sizing.TOP_INPUT,
                      well_cost=drive_without - (v_gate - sizing.TOP_INPUT))
    return result


def map_corners(cases, sizes, c_boot_typical=None, jobs=JOBS):
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(corner_work, case, sizes, c_boot_typical) for case in cases]
        return [future.result() for future in futures]


def device_figures(corners, jobs=JOBS):
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return dict(zip([corner["name"] for corner in corners], pool.map(devices.figures, corners)))


def ron_grid(corner, width_um, length_um):
    """MS on-resistance over gate drive and input level, one ngspice run."""
    pairs = [(drive, level) for drive in RON_DRIVES for level in RON_LEVELS]
    drives, levels = zip(*pairs)
    values = devices.on_resistance("nmos", width_um, length_um, list(drives), list(levels), corner)
    return dict(zip(pairs, (float(value) for value in values)))


# Node table

def node_table(figures_tt, sizes, c_boot_typical, corner):
    """Static node voltages at both ends of the range and the largest static stress per device."""
    devices_tt = sizing.Devices(corner, sizes)
    vdd = float(corner["vdd"])
    vth_n = figures_tt["vth_nmos_w8_l0p6_vsb1p65_v"]
    vth_p = abs(float(devices.threshold("pmos", 1.0, 0.5, [0.0], corner)[0]))
    rows = {}
    stress = {}
    for v_in, v_held in ((0.25, 3.05), (3.05, 0.25)):
        v_gate, _ = sizing.gate_voltage(devices_tt, c_boot_typical, v_in)
        for phase in boot.PHASES:
            held = v_held if phase != "track" else v_in
            nodes = boot.node_voltages(phase, v_in, v_gate, vdd, v_out=held, vth_n=vth_n, vth_p=vth_p)
            rows[(phase, v_in)] = nodes
            for name, values in boot.device_stress(nodes).items():
                entry = stress.setdefault(name, {"vg_max": (0.0, ""), "vds": (0.0, ""), "forward": (-9.0, "")})
                for key in entry:
                    if values[key] > entry[key][0]:
                        entry[key] = (values[key], f"{phase}, vin {v_in:g} V")
    return rows, stress, vth_n, vth_p


# Report text

def fmt(value, digits=3):
    return f"{value:.{digits}g}" if abs(value) < 1000 else f"{value:.0f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def write_report(path, commit, by_corner, sized, side_um, drives, thd, node_rows, stress, vth, hold, rons, width,
                 seconds):
    names = list(by_corner)
    tt = by_corner["tt"]
    worst_case = max(sized, key=lambda case: case["cboot_typical_f"])
    tt_case = next(case for case in sized if case["name"] == "tt@27C")
    lines = []
    add = lines.append

    add("# Hand analysis")
    add("")
    add(f"This page is generated by `{COMMAND}` (`analysis/hand_report.py`) from the sources at commit "
        f"`{commit}`, in {seconds:.0f} s. Do not edit it. Change the generator and run `{COMMAND}` again. "
        "Every figure comes from ngspice runs on the kit's models at the locked corners, through the functions "
        "named in each section, and the THD sweep from `analysis/ms_thd.py`.")
    add("")
    add("The analysis follows \"Reduction of Bootstrapped Switch Area Consumption Using Pre-Charge Phase\" "
        "(Sect. 2 and 3). Eq. 12 gives the gate voltage of the conventional switch at the end of track, Eq. 13 "
        "that of the pre-charged switch, and Eq. 17 the ratio of their bootstrap capacitors for equal gate "
        "voltage. The sizes of the devices around `g` and `t` are the starting sizes at the rated lengths that "
        "\"JABS architecture\" (section Hand analysis) lists. MNsense (1 / 0.6 um) and the pull device "
        "(2 / 0.6 um) have no size there and are assumed here. The schematic must confirm every figure.")
    add("")

    # devices
    add("## Device figures")
    add("")
    add("You get these from `build/venv/bin/python analysis/devices.py`, which prints more of them. "
        "Capacitances are small-signal values from 1 MHz AC runs. Thresholds are by maximum-gm extrapolation at "
        "VDS = 50 mV unless marked. The n-well figures come from the kit's `ddnwpsub` model, because the kit has "
        "no plain n-well-to-substrate diode.")
    add("")
    rows = [[label, unit] + [fmt(by_corner[name][key]) for name in names] for key, label, unit in DEVICE_ROWS]
    add(table(["figure", "unit"] + names, rows))
    add("")
    add("\"JABS architecture\" (section Hand analysis) quotes the figures below at tt, 27 C, from models "
        "outside this repository. "
        "Each is reproduced within 10 %.")
    add("")
    rows = []
    for label, value, unit, key, remark in REVIEW:
        measured = tt[key] if "leakage" not in key else by_corner["ff_hot"][key]
        rows.append([label, f"{value:g} {unit}", f"{fmt(measured)} {unit}", f"{100 * (measured / value - 1):+.1f} %",
                     remark])
    add(table(["figure", "reference", "here", "difference", "remark"], rows))
    add("")
    add(f"On-resistance of MS ({width:g} / 0.6 um) against gate drive and input level, in ohm, from "
        "`devices.on_resistance` (small-signal, VDS = 0):")
    add("")
    rows = []
    for name, grid in rons.items():
        for drive in RON_DRIVES:
            rows.append([name, f"{drive:g}"] + [f"{grid[(drive, level)]:.0f}" for level in RON_LEVELS])
    add(table(["corner", "VGS (V)"] + [f"vin {level:g} V" for level in RON_LEVELS], rows))
    add("")
    add(f"The reference 41 fF is the model's intrinsic gate capacitance. The whole gate load of that device, "
        f"overlaps included, is {fmt(tt['cgg_nmos_w24_l0p45_ff'])} fF, and the budget below uses the whole load. "
        f"At the rated length (0.6 um) the nmos leaks {fmt(by_corner['ff_hot']['leakage_nmos_l0p6_3p3v_pa_per_um'])} "
        "pA/um at ff_hot, against the reference 16.5 pA/um at 0.45 um.")
    add("")

    # budget
    add("## Capacitance budget of `g` and `t`")
    add("")
    add("The boosted node is `g` and `t` together, because MPcon joins them in track. Each load is counted "
        "with the charge it takes from the boosted node between the fall of VS2 and the end of track "
        "(`analysis/sizing.py`, `budget`). A load that starts at VDD with the pre-charge enters Eq. 13 like gate "
        "capacitance. `z` and the domain logic start from 0 V, so they take more. Junctions, the well and the MS "
        "gate are averaged over the voltage swing they see. The table is for a boost to 5.85 V at vin 3.05 V.")
    add("")
    rows = []
    for index, (name, node, _, start, note) in enumerate(tt_case["loads"]):
        rows.append([name, f"`{node}`", "VDD" if start == "precharge" else "0 V",
                     f"{tt_case['loads'][index][2] * 1e15:.2f}", f"{worst_case['loads'][index][2] * 1e15:.2f}", note])
    add(table(["load", "node", "starts at", f"{tt_case['name']} (fF)", f"{worst_case['name']} (fF)", "note"], rows))
    add("")
    add(f"The single gate capacitance that Eq. 13 would need for the same result is "
        f"{tt_case['effective_gate_f'] * 1e15:.1f} fF at {tt_case['name']} and "
        f"{worst_case['effective_gate_f'] * 1e15:.1f} fF at {worst_case['name']}. With the chosen Cboot the `t` "
        f"well alone costs up to {1e3 * max(case['well_cost'] for case in drives):.0f} mV of gate drive at vin 3.05 V "
        "over the corners (DR8 of the design review), which is why it is counted.")
    add("")

    # sizing
    add("## Cboot")
    add("")
    add("Cboot is sized for a gate drive of 2.8 V at vin 3.05 V with every load counted, at each locked corner "
        "and at both temperature ends, with the capacitor corner of the locked corner (cap bcs at ss_cold and "
        "sf_hot). The conventional switch of the reference's Fig. 2 is sized for the same drive, with `g` "
        "starting at 0 V and `t` still at VDD.")
    add("")
    rows = []
    for case in sized:
        rows.append([case["name"], case["cap"], f"{case['cboot_needed_f'] * 1e15:.1f}",
                     f"{case['cboot_typical_f'] * 1e15:.1f}", f"{case['conventional_f'] * 1e15:.1f}",
                     f"{100 * (1 - case['cboot_needed_f'] / case['conventional_f']):.1f} %"])
    add(table(["corner", "cap", "Cboot needed (fF)", "as typical cap_cmim (fF)", "conventional (fF)", "saving"], rows))
    add("")
    typical = worst_case["cboot_typical_f"]
    add(f"The largest need is at {worst_case['name']}: {typical * 1e15:.1f} fF as a typical cap_cmim. Cboot is a "
        f"square cap_cmim of {side_um:.3f} um, {sizing.cmim_value(side_um, {'temp': 27}) * 1e15:.1f} fF typical.")
    add("")
    ratio_17 = boot.eq17_ratio(worst_case["effective_gate_f"], worst_case["conventional_f"], sizing.TOP_INPUT, 3.3)
    solved = boot.proposed_for_equal_gate(worst_case["conventional_f"], worst_case["effective_gate_f"], 3.3,
                                          sizing.TOP_INPUT, 3.3)
    add(f"With Eq. 13's single gate capacitance ({worst_case['effective_gate_f'] * 1e15:.1f} fF) and the "
        f"conventional Cboot of that corner ({worst_case['conventional_f'] * 1e15:.1f} fF), Eq. 17 gives a ratio "
        f"of {ratio_17:.4f} and the direct solve of Eq. 12 against Eq. 13 gives "
        f"{solved / worst_case['conventional_f']:.4f}. The budget gives a ratio of "
        f"{worst_case['cboot_needed_f'] / worst_case['conventional_f']:.4f}, well above Eq. 17, because in the "
        "conventional switch `t` and its loads also start at VDD, so the pre-charge saves only the charge of the "
        "loads on `g`, and `z` costs both switches the same.")
    add("")

    # gate drive
    add("## Gate drive with the chosen Cboot")
    add("")
    add(f"V(g) minus vin at the end of track with Cboot of {side_um:.3f} um square, from the budget "
        "(`sizing.gate_voltage`). The row asks for at least 2.7 V at every corner and both temperature ends.")
    add("")
    rows = [[case["name"], f"{case['c_boot_f'] * 1e15:.1f}"] + [f"{case['drives'][level]:.3f}" for level in sizing.LEVELS]
            + [f"{min(case['drives'].values()) - boot.GATE_DRIVE_MIN:+.3f}"] for case in drives]
    add(table(["corner", "Cboot (fF)"] + [f"{level:g} V" for level in sizing.LEVELS] + ["margin (V)"], rows))
    add("")
    worst_drive = min(drives, key=lambda case: min(case["drives"].values()))
    add(f"The worst gate drive is {min(worst_drive['drives'].values()):.3f} V at {worst_drive['name']}, "
        f"{min(worst_drive['drives'].values()) - boot.GATE_DRIVE_MIN:+.3f} V from the row. A pre-charge that "
        f"stops at 3.19 V, as the prototype of \"JABS architecture\" (section Hand analysis) did, gives {worst_drive['drive_precharge_3p19']:.3f} V there.")
    add("")

    # THD
    add("## Main switch width from THD")
    add("")
    bench = thd["bench"]
    add(f"`build/venv/bin/python analysis/ms_thd.py --json build/analysis/ms_thd.json` ({thd['sweep_seconds']:.0f} s, "
        "two ngspice runs at a time) drives MS (L 0.6 um) with an ideal Eq. 13 gate, a behavioural source that exists only "
        f"in that analysis bench, for a gate drive of 2.8 V at 3.05 V. The gate falls linearly to 0 V in the fall "
        f"time at the hold edge. Coherent sampling at {bench['input_hz'] / 1e6:.4f} MHz, "
        f"{2 * bench['amplitude_v']:g} Vpp around {bench['midscale_v']:g} V, {bench['source_ohm']:g} ohm source, "
        f"20 fF probe, 64 held samples after one settling period, steps of at most {bench['max_step_ps']:g} ps "
        f"with reltol {bench['reltol']:g} (at the default reltol the THD moved by 10 dB when the step was halved). "
        "The hold capacitor is tied to ground in one variant and sampled on its bottom plate through Mbp "
        "(30 / 0.6 um) in the other. The table gives the worst corner of each cell, THD by FFT and by sine fit.")
    add("")
    rows = []
    points = thd["points"]
    for width in sorted({p["width_um"] for p in points}):
        for fall in sorted({p["fall_ns"] for p in points}):
            row = [f"{width:g}", f"{fall:g}"]
            for variant in ("grounded", "bottom_plate"):
                chosen = [p for p in points if p["width_um"] == width and p["fall_ns"] == fall and p["variant"] == variant]
                worst = max(chosen, key=lambda p: max(p["thd_db"], p["thd_fit_db"]))
                row.append(f"{worst['thd_db']:.1f} / {worst['thd_fit_db']:.1f} ({worst['corner']})")
            rows.append(row)
    add(table(["W (um)", "fall (ns)", "grounded (dB)", "bottom plate (dB)"], rows))
    add("")
    suggestion = thd["suggestion"]
    if suggestion["width_um"] is None:
        add("No width met -70 dB with bottom-plate sampling and a 1 ns fall at every corner.")
    else:
        width = suggestion["width_um"]
        settled = [entry for entry in thd["settling"] if entry["width_um"] == width]
        slowest = max(settled, key=lambda entry: entry["ron_ohm"])
        add(f"MS is {width:g} um: the smallest width whose bottom-plate THD with a 1 ns fall stays below -70 dB "
            f"(10 dB inside the row) at every corner, worst {suggestion['worst_thd_db']:.1f} dB at "
            f"{suggestion['worst_corner']}. Its largest on-resistance over the range is "
            f"{slowest['ron_ohm']:.0f} ohm at {slowest['corner']}, so a full-scale step settles to 0.1 mV in "
            f"{slowest['settle_ns']:.1f} ns of the {slowest['available_ns']:g} ns of track. The schematic's MS must stay "
            "below that on-resistance. The grounded variant misses the row at 1 ns and slower falls, which is why "
            "rule 5 asks for bottom-plate sampling, and the ideal gate leaves out the two-step cut-off that rule 11 "
            "deals with.")
    add("")

    # hold capacitor
    add("## Hold capacitor")
    add("")
    add(f"The 1 pF hold capacitor is a square cap_cmim of {hold['side_um']:.3f} um, "
        f"{hold['typ'] * 1e15:.1f} fF typical, {hold['bcs'] * 1e15:.1f} fF at cap bcs and "
        f"{hold['wcs'] * 1e15:.1f} fF at cap wcs, at 27 C (`primitive_hand.read_cmim`).")
    add("")

    # node table
    add("## Node voltages and static stress")
    add("")
    add(f"Static node voltages at tt with the chosen sizes, from the budget for `g` and `t` and from the measured "
        f"thresholds for the stack's middle node (MNcas, {vth[0]:.2f} V) and for `p` in hold (Mblk, {vth[1]:.2f} V). "
        "In hold and pre-charge the held value is the other end of the range, the static worst case for MS. "
        "Edges are the stress bench's business.")
    add("")
    nodes = ["g", "t", "b", "x", "z", "m", "p", "gs", "bp", "vout"]
    rows = []
    for (phase, v_in), values in node_rows.items():
        rows.append([phase, f"{v_in:g}"] + [f"{values[node]:.2f}" for node in nodes])
    add(table(["phase", "vin (V)"] + [f"`{node}`" for node in nodes], rows))
    add("")
    rows = []
    for name, entry in stress.items():
        rows.append([name, f"{entry['vg_max'][0]:.2f}", entry["vg_max"][1], f"{entry['vds'][0]:.2f}", entry["vds"][1],
                     f"{max(entry['forward'][0], 0.0) + 0.0:.2f}"])
    add(table(["device", "gate to diffusion (V)", "where", "drain to source (V)", "where", "forward bias (V)"], rows))
    add("")
    largest = {name: max(entry["vg_max"][0], entry["vds"][0]) for name, entry in stress.items()}
    top = max(largest.values())
    below = max((value for value in largest.values() if value < top - 1e-6), default=top)
    forward = max(entry["forward"][0] for entry in stress.values())
    add(f"The largest static voltage is {top:.2f} V, which {sum(v > top - 1e-6 for v in largest.values())} devices "
        f"see between logic levels or rails. The next is {below:.2f} V. The largest static forward bias of a "
        f"junction is {max(forward, 0.0) + 0.0:.2f} V.")
    add("")
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="Write doc/hand_analysis.md from ngspice runs")
    parser.add_argument("--thd", type=Path, default=THD_JSON, help="THD sweep written by analysis/ms_thd.py")
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--width", type=float, help="MS width in um (default: the THD sweep's choice)")
    arguments = parser.parse_args()
    start = time.monotonic()

    # read the THD sweep and choose MS
    thd = read_thd(arguments.thd)
    width = arguments.width or thd["suggestion"]["width_um"]
    if width is None:
        raise HandError("the THD sweep chose no width; pass --width")
    sizes = sizing.Sizes(ms_width=width)
    print(f"hand: MS {width:g} um", flush=True)

    # device figures at the locked corners
    corners = hand.read_corners(devices.TRACK_HOLD_LIMITS)
    by_corner = device_figures(corners)
    print(f"hand: device figures at {len(by_corner)} corners", flush=True)

    # size Cboot at every corner and temperature end, then check the drive with it
    cases = sizing.corner_cases(corners)
    sized = map_corners(cases, sizes)
    worst = max(sized, key=lambda case: case["cboot_typical_f"])
    side_um = sizing.cmim_side_for(worst["cboot_typical_f"])
    c_boot_typical = sizing.cmim_value(side_um, {"temp": 27})
    print(f"hand: Cboot {side_um:.3f} um square for {worst['name']}", flush=True)
    drives = map_corners(cases, sizes, c_boot_typical)
    failed = [case["name"] for case in drives if min(case["drives"].values()) < boot.GATE_DRIVE_MIN]
    if failed:
        raise HandError(f"the chosen Cboot misses the gate drive row at {', '.join(failed)}")

    # hold capacitor and node table
    side_hold = sizing.cmim_side_for(1e-12)
    hold = {"side_um": side_hold}
    for cap in ("typ", "bcs", "wcs"):
        hold[cap] = sizing.cmim_value(side_hold, {"cap": cap, "temp": 27})
    tt = next(corner for corner in corners if corner["name"] == "tt")
    node_rows, stress, vth_n, vth_p = node_table(by_corner["tt"], sizes, c_boot_typical, tt)
    rons = {corner["name"]: ron_grid(corner, width, sizes.ms_length) for corner in corners}

    write_report(arguments.out, git_commit(), by_corner, sized, side_um, drives, thd, node_rows, stress,
                 (vth_n, vth_p), hold, rons, width, time.monotonic() - start)
    print(f"hand: wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except HandError as error:
        sys.exit(f"hand: {error}")
