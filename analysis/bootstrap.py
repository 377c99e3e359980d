# Bootstrap equations and Cboot sizing

import math
from dataclasses import dataclass, field

from scipy.optimize import brentq

# Gate drive row of the specification, in volts
GATE_DRIVE_MIN = 2.7


class SizingError(Exception):
    pass


# Equations of the reference, Sect. 2 and 3

def eq12_gate(c_boot, c_gate, v_sw, v_in):
    """Gate voltage at the end of track, conventional switch (Eq. 12)."""
    return c_boot / (c_boot + c_gate) * (v_sw + v_in)


def eq13_gate(c_boot, c_gate, v_sw, v_in, v_dd):
    """Gate voltage at the end of track, pre-charged switch (Eq. 13)."""
    total = c_boot + c_gate
    return c_gate / total * v_dd + c_boot / total * (v_sw + v_in)


def eq17_ratio(c_gate, c_conventional, v_in, v_dd):
    """Cboot of the pre-charged switch over the conventional one, V_SW = VDD (Eq. 17)."""
    c = c_gate / c_conventional
    v = v_in / v_dd
    return 1 - (1 + c) / (1 + v)


def proposed_for_equal_gate(c_conventional, c_gate, v_sw, v_in, v_dd):
    """Solve Eq. 13 against Eq. 12 for the Cboot that gives the same gate voltage."""
    target = eq12_gate(c_conventional, c_gate, v_sw, v_in)

    # Eq. 13 rises with Cboot from VDD towards V_SW + V_IN, and a result below zero
    # means that the pre-charge alone reaches the target
    def mismatch(c_boot):
        return eq13_gate(c_boot, c_gate, v_sw, v_in, v_dd) - target

    low = -c_gate * (1 - 1e-9)
    high = c_conventional
    if mismatch(low) * mismatch(high) > 0:
        raise SizingError(f"no Cboot in ({low:.4g}, {high:.4g}) F gives the gate voltage {target:.4g} V")
    return brentq(mismatch, low, high, xtol=1e-24, rtol=1e-13, maxiter=200)


# Gate drive and Cboot for a drive

def gate_drive(c_boot, c_gate, v_in, v_dd, precharged=True):
    """V(g) minus vin at the end of track with V_SW = VDD."""
    if precharged:
        return eq13_gate(c_boot, c_gate, v_dd, v_in, v_dd) - v_in
    return eq12_gate(c_boot, c_gate, v_dd, v_in) - v_in


def cboot_for_drive(drive, c_gate, v_in, v_dd, precharged=True):
    """Closed-form Cboot that gives the gate drive `drive` at input v_in."""
    if not 0 < drive < v_dd:
        raise SizingError(f"a gate drive of {drive:g} V cannot be reached from VDD = {v_dd:g} V")
    if precharged:
        return c_gate * (v_in / (v_dd - drive) - 1)
    return c_gate * (drive + v_in) / (v_dd - drive)


def check_drive(c_boot, c_gate, v_in, v_dd, limit=GATE_DRIVE_MIN):
    """Refuse a Cboot whose gate drive misses the row; return the drive."""
    drive = gate_drive(c_boot, c_gate, v_in, v_dd)
    if not drive >= limit:
        raise SizingError(f"Cboot {c_boot * 1e15:.1f} fF gives a gate drive of {drive:.4f} V at "
                          f"vin {v_in:g} V, below {limit:g} V")
    return drive


# Charge budget of the boosted node

@dataclass
class Load:
    """One capacitance on the boosted node g and t, to a node whose voltage is known.

    `before` and `after` are the voltages of the far node when VS2 falls and at the end of
    track, and `start` is the voltage of the boosted side before the boost: VDD for a part
    that was pre-charged with `g` or `t`, 0 V for a node that `t` charges from ground (`z`).
    """
    name: str
    node: str
    farads: float
    before: float = 0.0
    after: float = 0.0
    start: str = "precharge"
    note: str = ""


@dataclass
class Budget:
    loads: list = field(default_factory=list)

    def add(self, *args, **kwargs):
        self.loads.append(Load(*args, **kwargs))

    def total(self, node=None):
        return sum(load.farads for load in self.loads if node is None or load.node == node)


def boosted_gate(c_boot, budget, v_in, v_dd, v_precharge=None, gate_precharged=True):
    """Gate voltage at the end of track from charge conservation over every load.

    With one load on `g` from ground, a pre-charge to VDD and V_SW = VDD this is Eq. 13.
    With `gate_precharged` false, the loads on `g` start from 0 V, as in the conventional
    switch, while `t` still starts at VDD.
    """
    v_precharge = v_dd if v_precharge is None else v_precharge

    # Cboot holds VDD in hold, and its bottom plate moves from 0 V to vin
    numerator = c_boot * (v_dd + v_in)
    denominator = c_boot
    for load in budget.loads:
        if load.start == "ground":
            start = 0.0
        elif load.node == "g" and not gate_precharged:
            start = 0.0
        elif load.node == "g":
            start = v_precharge
        else:
            start = v_dd
        numerator += load.farads * (start - load.before + load.after)
        denominator += load.farads
    return numerator / denominator


def cboot_for_budget(drive, budget, v_in, v_dd, v_precharge=None, gate_precharged=True):
    """Cboot that gives the gate drive `drive` at v_in with every load of the budget."""
    def mismatch(c_boot):
        return boosted_gate(c_boot, budget, v_in, v_dd, v_precharge, gate_precharged) - v_in - drive

    low, high = 1e-18, 1e-9
    if mismatch(high) < 0:
        raise SizingError(f"no Cboot up to {high * 1e12:g} pF gives {drive:g} V of gate drive")
    if mismatch(low) > 0:
        return 0.0
    return brentq(mismatch, low, high, xtol=1e-20, rtol=1e-12, maxiter=200)


# Static node voltages and device stress

PHASES = ("hold", "precharge", "track")


def node_voltages(phase, v_in, v_gate, v_dd, v_out=None, v_precharge=None, vth_n=1.0, vth_p=1.0):
    """Static voltages of the bootstrap nodes in one phase, after the architecture's table.

    `vth_n` is the threshold of MNcas with its source near VDD, which limits the stack's
    middle node in pre-charge, and `vth_p` that of Mblk, which leaves `p` one threshold
    above the discharged gate in hold.
    """
    v_out = v_in if v_out is None else v_out
    v_precharge = v_dd if v_precharge is None else v_precharge
    common = {"vin": v_in, "vout": v_out, "vdd": v_dd, "vss": 0.0, "bp": 0.0}
    if phase == "hold":
        nodes = {"g": 0.0, "t": v_dd, "b": 0.0, "x": v_dd, "z": 0.0, "m": 0.0, "p": vth_p,
                 "gs": 0.0, "gc": v_dd, "pg": 0.0, "n_tg": 0.0, "mx": 0.0,
                 "vs1": v_dd, "vs2": v_dd, "h": v_dd, "hb": 0.0, "s": v_dd,
                 "mb_gate": 0.0, "mpx_gate": 0.0, "hdo": v_dd}
    elif phase == "precharge":
        nodes = {"g": v_precharge, "t": v_dd, "b": 0.0, "x": v_dd, "z": 0.0,
                 "m": max(0.0, v_precharge - vth_n), "p": v_precharge,
                 "gs": v_dd, "gc": v_dd, "pg": 0.0, "n_tg": v_in, "mx": 0.0,
                 "vs1": 0.0, "vs2": v_dd, "h": 0.0, "hb": v_dd, "s": v_dd,
                 "mb_gate": 0.0, "mpx_gate": 0.0, "hdo": 0.0}
    elif phase == "track":
        nodes = {"g": v_gate, "t": v_gate, "b": v_in, "x": v_in, "z": v_gate, "m": v_dd, "p": v_dd,
                 "gs": v_dd, "gc": v_in, "pg": v_in, "n_tg": v_in, "mx": v_in,
                 "vs1": v_dd, "vs2": 0.0, "h": 0.0, "hb": v_dd, "s": v_dd,
                 "mb_gate": v_dd, "mpx_gate": v_dd, "hdo": 0.0}
    else:
        raise ValueError(f"unknown phase '{phase}', not one of {', '.join(PHASES)}")
    return {**common, **nodes}


# Device table of the architecture: drain, gate, source, bulk or well
DEVICES = {
    "MS": ("nmos", "vin", "g", "vout", "vss"),
    "Mbp": ("nmos", "bp", "s", "vss", "vss"),
    "MPchg": ("pmos", "vdd", "z", "t", "t"),
    "MNbot": ("nmos", "b", "vs2", "vss", "vss"),
    "MNin": ("nmos", "n_tg", "z", "b", "vss"),
    "TGn": ("nmos", "vin", "hb", "n_tg", "vss"),
    "TGp": ("pmos", "vin", "h", "n_tg", "vdd"),
    "MPcon": ("pmos", "t", "gc", "g", "t"),
    "MNx": ("nmos", "mx", "z", "b", "vss"),
    "MPxs": ("pmos", "x", "vs2", "mx", "vdd"),
    "Mb": ("nmos", "x", "mb_gate", "b", "vss"),
    "MPx": ("pmos", "vdd", "mpx_gate", "x", "vdd"),
    "MNcas": ("nmos", "g", "x", "m", "vss"),
    "MNoff": ("nmos", "m", "hdo", "vss", "vss"),
    "MPclamp": ("pmos", "vdd", "vs2", "m", "vdd"),
    "Ma": ("pmos", "vdd", "vs1", "p", "vdd"),
    "Mblk": ("pmos", "p", "z", "g", "t"),
    "INVtb_p": ("pmos", "t", "x", "z", "t"),
    "INVtb_n": ("nmos", "z", "x", "b", "vss"),
    "MNsense": ("nmos", "g", "vdd", "gs", "vss"),
    "Mpull": ("nmos", "g", "pg", "vin", "vss"),
}


def device_stress(nodes, devices=DEVICES):
    """Largest gate-to-diffusion and drain-to-source voltage of each device, and junction bias.

    The junction figure is the largest forward bias of a diffusion into its bulk or well,
    positive when forward.
    """
    result = {}
    for name, (kind, drain, gate, source, bulk) in devices.items():
        for node in (drain, gate, source, bulk):
            if node not in nodes:
                raise KeyError(f"{name}: node '{node}' has no voltage")
        vd, vg, vs, vb = nodes[drain], nodes[gate], nodes[source], nodes[bulk]
        sign = 1.0 if kind == "nmos" else -1.0
        result[name] = {
            "vg_max": max(abs(vg - vd), abs(vg - vs)),
            "vds": abs(vd - vs),
            "forward": max(sign * (vb - vd), sign * (vb - vs)),
        }
    return result


def worst(values):
    """The largest entry of a mapping, as (key, value)."""
    if not values:
        raise ValueError("no values to pick the largest from")
    key = max(values, key=values.get)
    return key, values[key]


def square_side_um(capacitance_f, area_f_per_m2, perimeter_f_per_m):
    """Side of a square cap_cmim that gives a capacitance, on the 5 nm grid, rounded up."""
    a, b, c = area_f_per_m2, 4 * perimeter_f_per_m, -capacitance_f
    side = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return math.ceil(side * 1e6 / 0.005 - 1e-9) * 0.005
