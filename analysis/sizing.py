# Capacitance budget and Cboot sizing

import copy
import math
from dataclasses import dataclass

import numpy as np

import bootstrap as boot
import devices
import primitive_hand as hand
from primitive_hand import HandError

GATE_DRIVE_TARGET = 2.8
TOP_INPUT = 3.05
LEVELS = (0.25, 0.95, 1.65, 2.35, 3.05)
TEMPERATURE_ENDS = (-40, 85)
GATE_STEP = 0.1


@dataclass
class Sizes:
    """Device sizes on `g`, `t` and `z`, in microns: the starting sizes at the rated lengths.

    MNsense and the pull device have no listed size, so a small starting size is assumed.
    """
    ms_width: float = 8.0
    ms_length: float = 0.6
    mpcon: tuple = (4.0, 0.5)
    mblk: tuple = (1.0, 0.5)
    mncas: tuple = (4.0, 0.6)
    mnsense: tuple = (1.0, 0.6)
    pull: tuple = (2.0, 0.6)
    mpchg: tuple = (2.0, 0.5)
    mnin: tuple = (2.0, 0.6)
    mnx: tuple = (1.0, 0.6)
    invtb_p: tuple = (3.0, 0.5)
    invtb_n: tuple = (0.5, 0.6)
    well: tuple = (12.0, 10.0)
    wiring_g: float = 5e-15
    wiring_t: float = 5e-15
    wiring_z: float = 2e-15
    domain_logic: float = 5e-15


# The kit's end diffusion of a one-finger device (z1 of sg13_hv_nmos and sg13_hv_pmos)
DIFFUSION_LENGTH_UM = 0.34


def diffusion(width_um):
    """Area (m2) and perimeter (m) of a one-finger drain, as the kit computes them."""
    return width_um * DIFFUSION_LENGTH_UM * 1e-12, 2 * (width_um + DIFFUSION_LENGTH_UM) * 1e-6


def corner_cases(corners):
    """Every locked corner at its own temperature and at both ends, as the gate drive row asks."""
    cases = []
    for corner in corners:
        for temp in sorted({corner["temp"], *TEMPERATURE_ENDS}):
            case = copy.deepcopy(corner)
            case["temp"] = temp
            case["name"] = f"{corner['name']}@{temp}C"
            cases.append(case)
    return cases


class Devices:
    """Device figures of one corner, measured once and kept."""

    def __init__(self, corner, sizes):
        self.corner = corner
        self.sizes = sizes
        self.vdd = float(corner["vdd"])
        self._oxide = {kind: devices.oxide_and_overlap(kind, corner) for kind in devices.KINDS}
        self._curves = {}
        self._junctions = {}
        self._wells = {}

    def cox(self, kind):
        return self._oxide[kind]["cox_f_per_m2"]

    def overlap(self, kind):
        return self._oxide[kind]["cov_f_per_m"]

    def gate_curve(self, v_in):
        """MS gate capacitance from VDD - 0.5 V to 7 V of gate voltage, source and drain at v_in."""
        if v_in not in self._curves:
            gates = np.round(np.arange(self.vdd - 0.5, 7.0 + 1e-9, GATE_STEP), 6)
            values = devices.gate_cgg_curve("nmos", self.sizes.ms_width, self.sizes.ms_length, v_in, gates,
                                            self.corner)
            self._curves[v_in] = (gates, np.asarray(values))
        return self._curves[v_in]

    def junction(self, kind, bias):
        """Drain junction per area and perimeter, interpolated in a table of reverse biases."""
        if kind not in self._junctions:
            grid = JUNCTION_GRID[kind]
            self._junctions[kind] = (grid, [devices.junction(kind, self.corner, float(v)) for v in grid])
        return interpolate(*self._junctions[kind], bias)

    def well(self, bias):
        if "well" not in self._wells:
            grid = WELL_GRID
            self._wells["well"] = (grid, [devices.nwell_substrate(self.corner, float(v)) for v in grid])
        return interpolate(*self._wells["well"], bias)


# Reverse biases of the junction tables, in volts
JUNCTION_GRID = {"nmos": np.arange(0.0, 7.01, 0.5), "pmos": np.arange(0.0, 4.01, 0.5)}
WELL_GRID = np.arange(2.5, 7.01, 0.5)


def interpolate(grid, tables, bias):
    if not grid[0] - 1e-9 <= bias <= grid[-1] + 1e-9:
        raise HandError(f"reverse bias {bias:.3f} V lies outside the junction table ({grid[0]:g} V to {grid[-1]:g} V)")
    keys = [key for key, value in tables[0].items() if isinstance(value, float)]
    return {key: float(np.interp(bias, grid, [table[key] for table in tables])) for key in keys}


def mean_over(function, low, high):
    """Charge-weighted capacitance between two biases, by Simpson's rule on three points."""
    if high < low:
        low, high = high, low
    if high - low < 1e-6:
        return function(low)
    return (function(low) + 4 * function((low + high) / 2) + function(high)) / 6


def gate_charge_capacitance(figures, v_in, v_start, v_end):
    """Mean MS gate capacitance between two gate voltages, from the integrated cgg curve."""
    gates, values = figures.gate_curve(v_in)
    if not (gates[0] <= min(v_start, v_end) and max(v_start, v_end) <= gates[-1]):
        raise HandError(f"gate voltages {v_start:.3f} V to {v_end:.3f} V lie outside the cgg curve "
                        f"({gates[0]:.2f} V to {gates[-1]:.2f} V)")
    fine = np.linspace(v_start, v_end, 201)
    return float(np.trapezoid(np.interp(fine, gates, values), fine) / (v_end - v_start))


def junction_capacitance(figures, kind, width_um, low, high):
    area, perimeter = diffusion(width_um)

    def at(bias):
        parts = figures.junction(kind, bias)
        return parts["area_f_per_m2"] * area + parts["perimeter_f_per_m"] * perimeter

    return mean_over(at, low, high)


def well_capacitance(figures, low, high):
    width, length = figures.sizes.well

    def at(bias):
        parts = figures.well(bias)
        return (parts["area_f_per_m2"] * width * length * 1e-12
                + parts["perimeter_f_per_m"] * 2 * (width + length) * 1e-6 + parts["corner_f"])

    return mean_over(at, low, high)


def budget(figures, v_in, v_gate, v_precharge=None):
    """Every load of the boosted node for a boost from the pre-charge level to v_gate."""
    s = figures.sizes
    vdd = figures.vdd
    v_precharge = vdd if v_precharge is None else v_precharge
    cov_n = figures.overlap("nmos")
    cov_p = figures.overlap("pmos")
    cox_n = figures.cox("nmos")
    cox_p = figures.cox("pmos")
    loads = boot.Budget()

    # gate node
    loads.add("MS gate", "g", gate_charge_capacitance(figures, v_in, v_precharge, v_gate),
              note=f"cgg of {s.ms_width:g} / {s.ms_length:g} um integrated with source and drain at vin")
    loads.add("MNcas drain junction", "g", junction_capacitance(figures, "nmos", s.mncas[0], v_precharge, v_gate),
              note=f"{s.mncas[0]:g} um n+ to substrate")
    loads.add("MNcas gate overlap to x", "g", cov_n * s.mncas[0] * 1e-6, before=vdd, after=v_in,
              note="x falls from VDD to vin")
    loads.add("MNsense drain junction", "g", junction_capacitance(figures, "nmos", s.mnsense[0], v_precharge, v_gate),
              note=f"{s.mnsense[0]:g} um, size assumed")
    loads.add("MNsense gate overlap to vdd", "g", cov_n * s.mnsense[0] * 1e-6, before=vdd, after=vdd)
    loads.add("pull device drain junction", "g", junction_capacitance(figures, "nmos", s.pull[0], v_precharge, v_gate),
              note=f"{s.pull[0]:g} um, size assumed")
    loads.add("pull device gate overlap", "g", cov_n * s.pull[0] * 1e-6, before=0.0, after=v_in,
              note="its gate is held at b")
    loads.add("wiring of g", "g", s.wiring_g, note="estimate")

    # top plate and its well
    loads.add("t n-well to substrate", "t", well_capacitance(figures, vdd, v_gate),
              note=f"{s.well[0]:g} um by {s.well[1]:g} um")
    loads.add("MPchg vdd diffusion in the t well", "t",
              junction_capacitance(figures, "pmos", s.mpchg[0], 0.0, v_gate - vdd))
    loads.add("Mblk p diffusion in the t well", "t",
              junction_capacitance(figures, "pmos", s.mblk[0], 0.0, v_gate - vdd), note="p held near VDD")
    loads.add("MPcon gate", "t", cox_p * s.mpcon[0] * s.mpcon[1] * 1e-12 + 2 * cov_p * s.mpcon[0] * 1e-6,
              before=vdd, after=v_in, note="its gate moves from t to b, inversion value as a bound")
    loads.add("wiring of t", "t", s.wiring_t, note="estimate")

    # nodes that t charges from 0 V in track
    z_gates = sum(w * l for w, l in (s.mblk, s.mpchg)) * cox_p + sum(w * l for w, l in (s.mnin, s.mnx)) * cox_n
    z_overlaps = 2 * (cov_p * (s.mblk[0] + s.mpchg[0]) + cov_n * (s.mnin[0] + s.mnx[0]))
    z_junctions = (junction_capacitance(figures, "nmos", s.invtb_n[0], 0.0, v_gate - v_in)
                   + junction_capacitance(figures, "pmos", s.invtb_p[0], 0.0, vdd))
    loads.add("z gates and INVtb drains", "t", z_gates * 1e-12 + z_overlaps * 1e-6 + z_junctions + s.wiring_z,
              start="ground", note="Mblk, MPchg, MNin and MNx gates in inversion as a bound")
    loads.add("domain logic", "t", s.domain_logic, start="ground", note="estimate for the latch of rule 11")
    return loads


def gate_voltage(figures, c_boot, v_in, v_precharge=None, gate_precharged=True, rounds=4):
    """End-of-track V(g) with the nonlinear loads evaluated at the boosted level they reach."""
    vdd = figures.vdd
    v_gate = vdd + 0.85 * v_in
    for _ in range(rounds):
        loads = budget(figures, v_in, v_gate, v_precharge)
        v_gate = boot.boosted_gate(c_boot, loads, v_in, vdd, v_precharge, gate_precharged)
    return v_gate, loads


def cmim_factor(corner):
    """cap_cmim at the corner over typical, for one square of the size of Cboot."""
    typical = hand.read_cmim(cap_corner="typ")
    here = hand.read_cmim(cap_corner=corner.get("cap", "typ"))
    side = 20e-6
    return (hand.cmim_capacitance(here, side, side, corner["temp"])
            / hand.cmim_capacitance(typical, side, side, 27))


def size_cboot(figures, drive=GATE_DRIVE_TARGET, v_in=TOP_INPUT, gate_precharged=True):
    """Cboot at this corner's capacitor corner, and the typical value that gives it."""
    loads = budget(figures, v_in, v_in + drive)
    needed = boot.cboot_for_budget(drive, loads, v_in, figures.vdd, gate_precharged=gate_precharged)
    return needed, needed / cmim_factor(figures.corner), loads


def cmim_side_for(typical_f):
    model = hand.read_cmim(cap_corner="typ")
    return boot.square_side_um(typical_f, model.area_f_per_m2, model.perimeter_f_per_m)


def cmim_value(side_um, corner):
    model = hand.read_cmim(cap_corner=corner.get("cap", "typ"))
    return hand.cmim_capacitance(model, side_um * 1e-6, side_um * 1e-6, corner["temp"])


def effective_gate(loads, v_in, v_gate, vdd):
    """The single capacitance that Eq. 13 would need to give the same V(g), from the budget."""
    total = 0.0
    for load in loads.loads:
        start = 0.0 if load.start == "ground" else vdd
        total += load.farads * (v_gate - load.after - start + load.before) / (v_gate - vdd)
    return total

