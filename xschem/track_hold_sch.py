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
    mos("nmos", "MNbot", "b", "botg", "vss", "vss", 1, 2),
    # The transmission gate opens a few ns into hold, after the cut-off of rule 11, and the rppd
    # sits behind it, so that the bypass of the domain latch reaches vin past the rppd
    mos("nmos", "MTGn", "vin", "tgn", "ntg", "vss", 2, 0.6),
    mos("pmos", "MTGp", "ntg", "tgp", "vin", "vdd", 4, 0.5),
    mos("nmos", "MNtg", "ntg", "tgh", "vss", "vss", 0.5, 0.6),
    res("Rin", "ntg", "nr", 0.5, 19),
    mos("nmos", "MNin", "nr", "z", "b", "vss", 2, 0.6),
    # MPcon has its own gate node in the domain (U2): at b in track, at t in hold and from the
    # cut-off command on
    mos("pmos", "MPcon", "g", "cg", "t", "t", 3, 0.5),
    mos("pmos", "MPxs", "nx", "vs2", "x", "vdd", 0.5, 0.5),
    cap("Cnx", "nx", "vss", 1.8),
    mos("nmos", "MNx", "nx", "z", "b", "vss", 1, 0.6),
    # Keep Mb at 1 um: its channel charge lands on x when it turns off at hd, before MPx takes x,
    # and at 2 um it drove x to -0.22 V
    mos("nmos", "Mb", "x", "mbg", "b", "vss", 1, 0.6),
    mos("pmos", "MPx", "x", "mpxg", "vdd", "vdd", 2, 0.5),
    mos("pmos", "MPtb", "z", "x", "t", "t", 3, 0.5),
    mos("nmos", "MNtb", "z", "x", "b", "vss", 0.5, 0.6),
]


# Cut-off of rule 11, inside the t-b domain: the command enters a latch through a capacitor,
# MPcon turns off, and then the pull device takes g down to b while b still holds vin
DOMAIN = [
    # latch, skewed for a low trip point on lt; lt sits at b in track, so the command capacitor
    # adds nothing to t (U1); the pull-up of lt is cut during the reset (MPl1s on zb), so that
    # MNrst does not fight it and drain Cboot
    mos("pmos", "MPl1s", "lts", "zb", "t", "t", 2, 0.5),
    mos("pmos", "MPl1", "lt", "lb", "lts", "t", 2, 0.5),
    mos("nmos", "MNl1", "lt", "lb", "b", "vss", 0.5, 2),
    mos("pmos", "MPl2", "lb", "lt", "t", "t", 0.5, 2),
    mos("nmos", "MNl2", "lb", "lt", "b", "vss", 2, 0.6),
    cap("Ccmd", "cmd", "lt", 5.11),
    # the complement into b, so that the kick does not lift the whole domain
    cap("Ccmb", "cmdb", "b", 2.66),
    # reset of the latch and hold-off of the pull device, by NOT z delayed (U3, T4): zb, NOT z, cuts the pull-up of lt at once when z falls; zbd, NOT z with slow edges, resets
    # the latch and holds the pull device off about 1 ns later, so that the two never overlap, and
    # it holds lt and pg at b for the first ns of track, while the boost lifts b and Ccmd loads lt
    mos("pmos", "MPzf", "zb", "z", "t", "t", 0.5, 0.5),
    mos("nmos", "MNzf", "zb", "z", "b", "vss", 0.5, 0.6),
    mos("pmos", "MPzb", "zbd", "z", "t", "t", 0.3, 2),
    mos("nmos", "MNzb", "zbd", "z", "b", "vss", 0.3, 2),
    mos("nmos", "MNrst", "lt", "zbd", "b", "vss", 4, 0.6),
    # MPcon's gate, NAND(lb, z); z falls last, so its nmos is next to the output
    mos("pmos", "MPcg1", "cg", "lb", "t", "t", 1, 0.5),
    mos("pmos", "MPcg2", "cg", "z", "t", "t", 1, 0.5),
    mos("nmos", "MNcg1", "cg", "z", "ncg", "vss", 1, 0.6),
    mos("nmos", "MNcg2", "ncg", "lb", "b", "vss", 1, 0.6),
    # the pull device's gate: an inverter powered from the latch node, behind a slow fall of
    # cgb, so that it conducts only after MPcon is off and never in track
    mos("pmos", "MPcgb", "cgb", "cg", "t", "t", 0.5, 0.5),
    mos("nmos", "MNcgb", "cgb", "cg", "b", "vss", 0.3, 2),
    mos("pmos", "MPpg", "pg", "cgb", "lt", "t", 1, 0.5),
    mos("nmos", "MNpg", "pg", "cgb", "b", "vss", 0.5, 0.6),
    mos("nmos", "MNpoff", "pg", "zbd", "b", "vss", 1, 0.6),
    mos("nmos", "MNpull", "g", "pg", "b", "vss", 2, 0.6),
    # bypass of the rppd while g's charge leaves the domain, cut when the transmission gate opens
    mos("nmos", "MNbyp", "ntg", "lt", "b", "vss", 2, 0.6),
]

# Gate discharge, pre-charge and sense
GATE = [
    mos("nmos", "MNcas", "g", "x", "m", "vss", 4, 0.6),
    mos("nmos", "MNoff", "m", "hdo", "vss", "vss", 2, 0.6),
    # m rides above VDD once MPclamp is off, lifted again when x turns MNcas on, so it carries
    # about 60 fF
    cap("Cm", "m", "vss", 6.3),
    mos("pmos", "MPclamp", "m", "vs2", "vdd", "vdd", 1, 0.5),
    mos("pmos", "Ma", "p", "vs1", "vdd", "vdd", 2, 0.5),
    mos("pmos", "Mblk", "g", "z", "p", "t", 1, 0.5),
    cap("Cp", "p", "vdd", 4.4),
    # gated by x, not vdd, so that it does not load g while g falls to vin at the cut-off
    mos("nmos", "MNsense", "g", "x", "gs", "vss", 1, 0.6),
    # Keep the keeper long and narrow, so that MNsense pulls gs down against it at the hold edge
    mos("pmos", "MPkeep", "gs", "gsb", "vdd", "vdd", 0.3, 2),
]

# Phase logic
CONTROL = [
    # hold and its complement, enable in the first gate that clk enters
    inverter("xenb", "en", "enb"),
    # Its pmos devices are 4 um, not 8 um: the channel of the clk pmos lands on hb when the clock
    # rises, and at 8 um it lifted hb to 3.59 V at sf_hot
    cell("nor2", "xhb", {"a": "enb", "b": "clk", "y": "hb"}, "wn=2u wp=2u lnmos=0.6u lpmos=0.5u"),
    inverter("xh", "hb", "h"),

    # pre-charge end from the sensed gate
    inverter("xgsb", "gs", "gsb"),
    delay("xgd", "gs", "gd", DELAY_LONG),
    # gd, which rises last, is next to vdd, so the series node never floats above vdd when h rises
    gate2("or2", "xvs1", "gd", "h", "vs1"),

    # delay chain on hb, tapped for hbx, hd, hdo and s
    delay("xhb1", "hb", "hb1", DELAY_SHORT),
    delay("xhb3", "hb1", "hb3", DELAY_LONG),
    delay("xhb35", "hb3", "hb35", DELAY_SHORT),
    delay("xhb6", "hb35", "hb6", DELAY_LONG),
    delay("xhb8", "hb6", "hb8", DELAY_LONG),
    delay("xhb10", "hb8", "hb10", DELAY_LONG),

    # Buffer the delay taps that enter a two-input gate, because the gate's series device kicks a
    # weak delay output 0.5 V past the rail when the other input switches
    inverter("xhb1i", "hb1", "hb1n"),
    inverter("xhb1s", "hb1n", "hb1s"),
    inverter("xhb35i", "hb35", "hb35n"),
    inverter("xhb35s", "hb35n", "hb35s"),
    inverter("xhb8i", "hb8", "hb8n"),
    inverter("xhb8s", "hb8n", "hb8s"),
    inverter("xhb3i", "hb3", "hb3b"),

    # transmission gate, open from hb35 into hold, after the cut-off of rule 11, and closed again
    # with hb at the start of track; its tap has its own buffer, because on the shared one the series devices of this gate and of xhdo kicked the
    # tap 0.3 V below ground together at the start of track
    inverter("xhb35t", "hb35n", "hb35t"),
    gate2("or2", "xtgn", "hb", "hb35t", "tgn"),
    inverter("xtgp", "tgn", "tgp"),
    # MNbot: VS2 AND NOT tgn, so b is grounded only after the transmission gate has opened;
    # vs2b rises last at the start of track, so it is next to the output
    gate2("nor2", "xbotg", "tgn", "vs2b", "botg"),

    # Slow the hbx inverter, so that VS2 rises after Mbp has opened at the hold edge
    # Keep this NAND small: its series device next to the output is on hb1s, and its channel kicked
    # hb1s 0.28 V above VDD at 1 um
    cell("nand2", "xhbxb", {"a": "hb", "b": "hb1s", "y": "hbxb"}, "wn=0.5u wp=1u lnmos=0.6u lpmos=0.5u"),
    # It is narrow rather than long: a long channel dumped its charge into hbx and drove it to
    # -0.29 V
    cell("inverter", "xhbx", {"a": "hbxb", "y": "hbx"}, "drive=1 wn=0.5u wp=1u lnmos=0.6u lpmos=0.5u"),
    gate2("nand2", "xvs2", "hbx", "vs1", "vs2"),
    inverter("xvs2b", "vs2", "vs2b"),

    # hdo, the late hold of MNoff
    gate2("nor2", "xhdo", "hb", "hb35s", "hdo"),
    # Load hdo, so that the fall of hb35s does not pull MNoff's gate below ground while m is
    # above VDD
    cap("Chdo", "hdo", "vss", 2.6),

    # bottom-plate switch, open for the first taps of hold
    cell("nor2", "xsb", {"a": "hb3b", "b": "hb", "y": "sb"}, "wn=2u wp=4u lnmos=0.6u lpmos=0.5u"),
    cell("inverter", "xs", {"a": "sb", "y": "s"}, "drive=4 " + LOGIC),

    # cut-off command into the domain latch: rises with the fall of hbx, just after Mbp opens,
    # and falls slowly with hb10, after the latch is reset and b is grounded
    inverter("xhb10b", "hb10", "hb10b"),
    cell("nor2", "xcmd", {"a": "hb10b", "b": "hbx", "y": "cmd"}, "wn=0.3u wp=2u lnmos=2u lpmos=0.5u"),
    # MNtg holds the input node only from hb10 on, after the latch and its bypass are reset, so
    # that it never grounds b through the bypass
    inverter("xhb10s", "hb10b", "hb10s"),
    inverter("xcmdb", "cmd", "cmdb"),
    gate2("nor2", "xtgh", "hb", "hb10s", "tgh"),

    # Mb: NOT VS2 OR (h AND NOT hd), where k is low from the hold edge until hd. Its track term
    # waits for MPx's gate, so that Mb turns on only after MPx is off. In each NAND the input that
    # falls last is on the device next to the output, and in each NOR the input that rises last,
    # so that no series node is left floating when the device next to the rail turns off; such a
    # node was pumped 0.4 V past the rail and put 3.7 V on the device above it.
    gate2("nand2", "xk", "hb8s", "h", "k"),
    gate2("nand2", "xr", "vs2b", "mpxg", "r"),
    gate2("nand2", "xmbg", "r", "k", "mbg"),

    # MPx: on in pre-charge and from hd. Its hd term is taken from Mb's gate (hdm), so that Mb
    # is off before MPx turns on, and it is gated by hbx rather than hb, so that x stays driven
    # while h falls at the start of track.
    gate2("nor2", "xhdm", "hbx", "mbg", "hdm"),
    gate2("nor2", "xqb", "vs2b", "h", "qb"),
    gate2("nor2", "xmpxg", "hdm", "qb", "mpxg"),
]

NOTES = {"track_hold": ("Written by track_hold_sch.py: edit that script and run it again. "
        "Bootstrapped switch with pre-charge (Ma, Mblk), bottom-plate sampling (Mbp) and the interlocks of "
        "rules 1 to 10. MS is cut off by one fall of g (rule 11): at the hold edge Mbp opens, the command cmd "
        "sets the latch (lt, lb) inside the t-b domain through Ccmd, MPcon's gate cg rises to t, and the pull "
        "device MNpull takes g to b while b still holds vin. Mbp closes again from hb3, the transmission gate "
        "opens from hb35, MNbot then grounds b and g with it, x is released from hb8, and zbd resets the latch "
        "and holds the pull device off. MNcas and MNoff hold g at 0 V in hold."),
    "track_hold_conv": (
        "Written by track_hold_sch.py: edit that script and run it again. "
        "Conventional bootstrapped switch of Fig. 2 of the reference, for comparison with track_hold: the same "
        "ports, devices, sizes and logic, without the pre-charge device Ma, its blocking device Mblk, the "
        "capacitor on p and the gate feedback (MNsense, its keeper and the delay to VS1). VS2 is NOT hbx, so "
        "the bootstrap starts when hbx rises, with g starting from 0 V."),
}


# Pre-charge devices and gate feedback that the conventional switch leaves out
PRECHARGE_ONLY = {"Ma", "Mblk", "Cp", "MNsense", "MPkeep", "xgsb", "xgd", "xvs1", "xvs2"}


def groups(cell):
    """The instance groups of cell: the pre-charged switch, or the conventional one without Ma."""
    if cell == "track_hold":
        return [SAMPLING, BOOTSTRAP, DOMAIN, GATE, CONTROL]
    if cell != "track_hold_conv":
        raise ValueError(f"unknown cell {cell}")
    kept = [[entry for entry in group if entry[1] not in PRECHARGE_ONLY] for group in (SAMPLING, BOOTSTRAP, DOMAIN, GATE, CONTROL)]
    kept[4].append(inverter("xvs2", "hbx", "vs2"))
    return kept


def stub(pin):
    """Wire end 20 units outward of a pin."""
    dx, dy = pin
    if abs(dy) >= abs(dx):
        return dx, dy + (20 if dy > 0 else -20)
    return dx + (20 if dx > 0 else -20), dy


def schematic(cell="track_hold"):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{NOTES[cell]}}} -400 -700 0 0 0.3 0.3 {{}}"]
    labels = 0

    # place the ports
    for index, (port, kind) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} -400 {-500 + 20 * index} 0 0 {{name=p{index + 1} lab={port}}}")

    # place the instances on a grid, each pin wired to a named label
    for row, group in enumerate(groups(cell)):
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
    parser = argparse.ArgumentParser(description="write xschem/track_hold.sch and xschem/track_hold_conv.sch")
    parser.add_argument("--folder", default=str(HERE))
    args = parser.parse_args()
    for cell in NOTES:
        path = Path(args.folder) / f"{cell}.sch"
        path.write_text(schematic(cell))
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
