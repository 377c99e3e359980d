# Track-and-hold schematic writer

import argparse
from pathlib import Path

HERE = Path(__file__).resolve().parent

PORTS = [("vin", "ipin"), ("vout", "opin"), ("clk", "ipin"), ("en", "ipin"),
         ("vdd", "iopin"), ("vss", "iopin")]

# Pin offsets of the symbols at rotation 0
PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "cap": {"top": (0, -30), "bottom": (0, 30)},
    "res": {"p": (0, -30), "m": (0, 30)},
    "inverter": {"a": (-60, 0), "y": (60, 0), "vdd": (0, -40), "vss": (0, 40)},
    "gate2": {"a": (-60, -20), "b": (-60, 20), "y": (60, 0), "vdd": (0, -60), "vss": (0, 60)},
    "delay": {"a": (-60, 0), "y": (60, 0), "vdd": (0, -60), "vss": (0, 60)},
}
SYMBOLS = {"nmos": "sg13g2_pr/sg13_hv_nmos.sym", "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
           "cap": "sg13g2_pr/cap_cmim.sym", "res": "sg13g2_pr/rppd.sym",
           "inverter": "inverter.sym", "nand2": "nand2.sym", "nor2": "nor2.sym",
           "or2": "or2.sym", "delay": "delay.sym"}
PIN_SET = {"nand2": "gate2", "nor2": "gate2", "or2": "gate2"}

LOGIC = "wn=1u wp=2u lnmos=0.6u lpmos=0.5u"
DELAY_SHORT = "wn=0.3u wp=0.6u length=0.6u side=2u"
DELAY_LONG = "wn=0.3u wp=0.6u length=1u side=2u"


def mos(kind, name, d, g, s, b, w, l, ng=1):
    return (kind, name, {"d": d, "g": g, "s": s, "b": b},
            f"w={w}u\nl={l}u\nng={ng}\nm=1\nmodel=sg13_hv_{kind}\nspiceprefix=X")


def cap(name, top, bottom, side):
    return ("cap", name, {"top": top, "bottom": bottom},
            f"model=cap_cmim\nw={side}u\nl={side}u\nm=1\nspiceprefix=X")


def res(name, p, m, w, l):
    return ("res", name, {"p": p, "m": m},
            f"w={w}e-6\nl={l}e-6\nmodel=rppd\nbody=vss\nspiceprefix=X\nb=0\nm=1")


def cell(kind, name, pins, params=LOGIC):
    return (kind, name, dict(pins, vdd="vdd", vss="vss"), params)


def gate2(kind, name, a, b, y):
    return cell(kind, name, {"a": a, "b": b, "y": y})


def inverter(name, a, y):
    return cell("inverter", name, {"a": a, "y": y}, "drive=1 " + LOGIC)


def delay(name, a, y, params):
    return cell("delay", name, {"a": a, "y": y}, params)


# Switch, hold capacitor and bottom plate
SAMPLING = [
    mos("nmos", "MS", "vin", "g", "vout", "vss", 8, 0.6, ng=2),
    cap("CH", "vout", "bp", 25.77),
    mos("nmos", "Mbp", "bp", "s", "vss", "vss", 30, 0.6, ng=6),
]

# Cboot side
BOOTSTRAP = [
    cap("Cboot", "t", "b", 21.04),
    mos("pmos", "MPchg", "t", "z", "vdd", "t", 2, 0.5),
    mos("nmos", "MNbot", "b", "vs2", "vss", "vss", 1, 0.6),
    res("Rin", "vin", "vr", 0.5, 19),
    mos("nmos", "MTGn", "vr", "hb", "ntg", "vss", 2, 0.6),
    mos("pmos", "MTGp", "ntg", "h", "vr", "vdd", 4, 0.5),
    mos("nmos", "MNtg", "ntg", "h", "vss", "vss", 0.5, 0.6),
    mos("nmos", "MNin", "ntg", "z", "b", "vss", 2, 0.6),
    mos("pmos", "MPcon", "g", "x", "t", "t", 3, 0.5),
    mos("pmos", "MPxs", "nx", "vs2", "x", "vdd", 0.5, 0.5),
    cap("Cnx", "nx", "vss", 1.8),
    mos("nmos", "MNx", "nx", "z", "b", "vss", 1, 0.6),
    mos("nmos", "Mb", "x", "mbg", "b", "vss", 2, 0.6),
    mos("pmos", "MPx", "x", "mpxg", "vdd", "vdd", 2, 0.5),
    mos("pmos", "MPtb", "z", "x", "t", "t", 3, 0.5),
    mos("nmos", "MNtb", "z", "x", "b", "vss", 0.5, 0.6),
]

# Gate discharge, pre-charge and sense
GATE = [
    mos("nmos", "MNcas", "g", "x", "m", "vss", 4, 0.6),
    mos("nmos", "MNoff", "m", "hdo", "vss", "vss", 2, 0.6),
    cap("Cm", "m", "vss", 4.4),
    mos("pmos", "MPclamp", "m", "vs2", "vdd", "vdd", 1, 0.5),
    mos("pmos", "Ma", "p", "vs1", "vdd", "vdd", 2, 0.5),
    mos("pmos", "Mblk", "g", "z", "p", "t", 1, 0.5),
    cap("Cp", "p", "vdd", 4.4),
    mos("nmos", "MNsense", "g", "vdd", "gs", "vss", 1, 0.6),
    # Keep the keeper long and narrow, so that MNsense pulls gs down against it at the hold edge
    mos("pmos", "MPkeep", "gs", "gsb", "vdd", "vdd", 0.3, 2),
]

# Phase logic
CONTROL = [
    # hold and its complement, enable in the first gate that clk enters
    inverter("xenb", "en", "enb"),
    cell("nor2", "xhb", {"a": "enb", "b": "clk", "y": "hb"}, "wn=2u wp=4u lnmos=0.6u lpmos=0.5u"),
    inverter("xh", "hb", "h"),

    # pre-charge end from the sensed gate
    inverter("xgsb", "gs", "gsb"),
    delay("xgd", "gs", "gd", DELAY_LONG),
    gate2("or2", "xvs1", "h", "gd", "vs1"),

    # delay chain on hb, tapped for hbx, hd, hdo and s
    delay("xhb1", "hb", "hb1", DELAY_SHORT),
    delay("xhb3", "hb1", "hb3", DELAY_LONG),
    delay("xhb35", "hb3", "hb35", DELAY_SHORT),
    delay("xhb6", "hb35", "hb6", DELAY_LONG),

    # Slow the hbx inverter, so that VS2 rises after Mbp has opened at the hold edge
    gate2("nand2", "xhbxb", "hb", "hb1", "hbxb"),
    cell("inverter", "xhbx", {"a": "hbxb", "y": "hbx"}, "drive=1 wn=1u wp=2u lnmos=1.2u lpmos=1u"),
    gate2("nand2", "xvs2", "hbx", "vs1", "vs2"),
    inverter("xvs2b", "vs2", "vs2b"),

    # hdo, the late hold of MNoff
    gate2("nor2", "xhdo", "hb", "hb35", "hdo"),

    # bottom-plate switch, open for the first taps of hold
    inverter("xhb6b", "hb6", "hb6b"),
    cell("nor2", "xsb", {"a": "hb", "b": "hb6b", "y": "sb"}, "wn=2u wp=4u lnmos=0.6u lpmos=0.5u"),
    cell("inverter", "xs", {"a": "sb", "y": "s"}, "drive=4 " + LOGIC),

    # Mb: NOT VS2 OR (h AND NOT hd), where k is low from the hold edge until hd. Its track term
    # waits for MPx's gate, so that Mb turns on only after MPx is off.
    gate2("nand2", "xk", "h", "hb3", "k"),
    gate2("nand2", "xr", "mpxg", "vs2b", "r"),
    gate2("nand2", "xmbg", "k", "r", "mbg"),

    # MPx: on in pre-charge and from hd. Its hd term is taken from Mb's gate (hdm), so that Mb
    # is off before MPx turns on, and it is gated by hbx rather than hb, so that x stays driven
    # while h falls at the start of track.
    gate2("nor2", "xhdm", "mbg", "hbx", "hdm"),
    gate2("nor2", "xqb", "vs2b", "h", "qb"),
    gate2("nor2", "xmpxg", "hdm", "qb", "mpxg"),
]

NOTE = ("Written by track_hold_sch.py: edit that script and run it again. "
        "Bootstrapped switch with pre-charge (Ma, Mblk), bottom-plate sampling (Mbp) and the interlocks of "
        "rules 1 to 10. MS is cut off by the two-step turn-off of rule 5 (MNbot grounds b, then MNoff on hdo "
        "finishes g through MNcas). The one-fall cut-off of rule 11, with its pull device, domain latch and "
        "MPcon's own gate node, is left for a later issue, so MPcon's gate is x. "
        "hd is h AND (h delayed by hb1 and hb3); it appears as k (Mb) and hdm (MPx). "
        "The transmission gate (MTGn on hb, MTGp on h) opens 0.1 ns before Mbp at tt, and VS2 rises 0.3 ns after it.")


def stub(pin):
    """Wire end 20 units outward of a pin."""
    dx, dy = pin
    if abs(dy) >= abs(dx):
        return dx, dy + (20 if dy > 0 else -20)
    return dx + (20 if dx > 0 else -20), dy


def schematic():
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{NOTE}}} -400 -700 0 0 0.3 0.3 {{}}"]
    labels = 0

    # place the ports
    for index, (port, kind) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} -400 {-500 + 20 * index} 0 0 {{name=p{index + 1} lab={port}}}")

    # place the instances on a grid, each pin wired to a named label
    groups = [SAMPLING, BOOTSTRAP, GATE, CONTROL]
    for row, group in enumerate(groups):
        for column, (kind, name, nets, params) in enumerate(group):
            x, y = 250 * column, 300 * row
            pins = PINS[PIN_SET.get(kind, kind)]
            lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={name}\n{params}\n}}"
                         if "\n" in params else f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={name} {params}}}")
            for pin, net in nets.items():
                px, py = pins[pin]
                ex, ey = stub((px, py))
                labels += 1
                lines.append(f"N {x + px} {y + py} {x + ex} {y + ey} {{lab={net}}}")
                flip = 1 if ex > px or (ex == px and px >= 0) else 0
                lines.append(f"C {{lab_pin.sym}} {x + ex} {y + ey} 0 {flip} "
                             f"{{name=l{labels} sig_type=std_logic lab={net}}}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write xschem/track_hold.sch")
    parser.add_argument("--output", default=str(HERE / "track_hold.sch"))
    args = parser.parse_args()
    Path(args.output).write_text(schematic())
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
