# THD testbench schematic writer

"""Write xschem/thd_tb.sch, the testbench of the thd and thd_source_4k7 benches, and
xschem/active_tb.sch, the testbench of the active bench.

The testbench holds the block's symbol as xdut, its stimulus (supply, enable, clock, a sine
through the source resistance rs, the 20 fF probe load on vout) and two code blocks: the start
state of the block's nodes, and the parameter rs, the accuracy options and the .control section.
`make netlists` netlists it with xschem into build/spice/thd_tb.spice. Change this script and run
it again rather than edit the schematic.
"""

import argparse
from pathlib import Path

HERE = Path(__file__).resolve().parent

# Stimulus of the specification's row thd
SAMPLE_HZ = 10e6
PERIOD_NS = 100
CYCLES = 7
RECORD = 64
INPUT_HZ = CYCLES / RECORD * SAMPLE_HZ
MIDSCALE_V = 1.65
AMPLITUDE_V = 1.4
SOURCE_OHM = 50
LOAD_SIDE_UM = 3.6

# The first track starts at 50 ns and the first hold edge, at 100 ns, settles the record, so the
# samples are the holds after 200 ns, 300 ns, ..., each read just before the next clock fall
FIRST_READ_NS = 249.9
# The specification's active row averages the supply current over 16 periods with the THD stimulus,
# from the start of the first sampled track (150 ns); the THD deck averages over its 64
ACTIVE_PERIODS = 16
CURRENT_FROM_NS = 150

# Transient accuracy, from runs at tt of the deck as drawn (see the comment in the deck)
RELTOL = "1e-4"
MAX_STEP = "0.5n"

HELD_FILE = "held.txt"

# What the settings gave, for the deck's comment
ACCURACY = [
    "* Accuracy: runs of this deck at tt on the block as drawn (two-step turn-off), ngspice on one",
    "* core of a shared machine (load 4 to 11 on 8 cores), THD and H2, H3 by FFT, and the run time:",
    "*   reltol 1e-5, step 50 ps      -54.40 dB, H2 -61.35, H3 -56.17 dBc   916 s",
    "*   reltol 1e-5, step 0.5 ns     -54.40 dB, H2 -61.35, H3 -56.17 dBc   573 s",
    "*   reltol 1e-5, step 1 ns       stopped: time step too small at 3.05 us (a clock fall)",
    "*   reltol 1e-4, step 1 ns       -54.32 dB, H2 -61.10, H3 -56.15 dBc   323 s",
    "*   reltol 1e-4, step 0.5 ns     -54.32 dB, H2 -61.08, H3 -56.15 dBc   292 s   (this deck)",
    "*   reltol 1e-4, step 5 ns       -54.31 dB, H2 -61.06, H3 -56.15 dBc   287 s",
    "*   reltol 1e-4, 0.5 ns, gear    -54.24 dB, H2 -60.85, H3 -56.13 dBc   420 s",
    "*   reltol 1e-4, trtol 20        -54.12 dB, H2 -60.61, H3 -56.00 dBc   271 s",
    "*   reltol 1e-4, chgtol 1e-13    -54.03 dB, H2 -60.30, H3 -56.02 dBc   219 s",
    "*   reltol 3e-4, step 0.5 ns     -54.01 dB, H2 -60.42, H3 -55.84 dBc   260 s",
    "*   reltol 1e-3, step 0.5 ns     -54.01 dB, H2 -58.69, H3 -56.86 dBc   175 s",
    "* reltol 1e-4 stays within 0.1 dB of 1e-5 in THD and 0.3 dB in H2, and the step below 5 ns moves",
    "* nothing; the looser settings move H2 by 0.7 dB or more. The run at 5 ns took 154000 Newton",
    "* iterations and rejected 29 % of its time points; a 1 us profile spent 85 % in device evaluation.",
]

# Nodes of the block that no device holds in hold, and the hold state of its main nodes. These
# names follow xschem/track_hold.sch and change with it.
IC = {"vout": 1.65, "xdut.p": 0.64, "xdut.nx": 0}
NODESET = {"g": 0, "t": 3.3, "b": 0, "x": 3.3, "z": 0, "h": 3.3, "hb": 0, "vs1": 3.3, "vs2": 3.3, "vs2b": 0,
           "s": 3.3, "bp": 0, "m": 0, "hdo": 3.3, "mpxg": 0, "mbg": 0, "k": 3.3, "ntg": 0, "gs": 0, "gd": 0,
           "gsb": 3.3, "hbx": 0, "hbxb": 3.3, "lt": 0, "lb": 3.3, "lts": 3.3, "cg": 3.3, "cgb": 0, "pg": 0,
           "zb": 3.3, "zbd": 3.3, "cmd": 0, "cmdb": 3.3, "tgn": 0, "tgp": 3.3, "tgh": 3.3, "botg": 3.3, "nr": 0}

# Pin offsets of the symbols at rotation 0
PINS = {
    "vsource": {"p": (0, -30), "m": (0, 30)},
    "res": {"p": (0, -30), "m": (0, 30)},
    "cap": {"top": (0, -30), "bottom": (0, 30)},
    "track_hold": {"vin": (-100, -20), "vout": (100, -20), "clk": (-100, 20), "en": (-100, 40),
                   "vdd": (0, -80), "vss": (0, 80)},
}
SYMBOLS = {"vsource": "devices/vsource.sym", "res": "devices/res.sym", "cap": "sg13g2_pr/cap_cmim.sym",
           "track_hold": "track_hold.sym"}


def escape(text):
    """A property value as xschem stores it: backslash, braces and quotes escaped."""
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')


def fmt(value):
    return f"{value:.10g}"


# Instances: kind, name, nets by pin, properties, place
INSTANCES = [
    ("vsource", "Vsupply", {"p": "vdd", "m": "0"}, 'value="{vdd}"', (-400, 0)),
    ("vsource", "Ven", {"p": "en", "m": "0"}, 'value="{vdd}"', (-250, 0)),
    # hold (clk high) for the first 50 ns, then 10 MHz with 0.1 ns edges, as in the gate drive deck
    ("vsource", "Vclk", {"p": "clk", "m": "0"},
     f'value="pulse({{vdd}} 0 50n 0.1n 0.1n {PERIOD_NS / 2 - 0.1:g}n {PERIOD_NS}n)"', (-100, 0)),
    # fin = 7/64 fs, 2.8 Vpp around 1.65 V, through the source resistance rs
    ("vsource", "Vsrc", {"p": "src", "m": "0"},
     f'value="sin({MIDSCALE_V} {AMPLITUDE_V} {fmt(INPUT_HZ)} 0 0 0)"', (-400, 300)),
    ("res", "Rsrc", {"p": "src", "m": "vin"}, 'value="{rs}" m=1', (-250, 300)),
    ("track_hold", "xdut", {"vin": "vin", "vout": "vout", "clk": "clk", "en": "en", "vdd": "vdd", "vss": "0"},
     "", (100, 300)),
    # probe load, 20 fF at cap_typ
    ("cap", "Cload", {"top": "vout", "bottom": "0"},
     f"model=cap_cmim w={LOAD_SIDE_UM}u l={LOAD_SIDE_UM}u m=1 spiceprefix=X", (400, 300)),
]


def start_state():
    """The .ic and .nodeset lines of the block's hold state."""
    ics = " ".join(f"v({node})={fmt(level)}" for node, level in IC.items())
    words = [f"v(xdut.{node})={fmt(level)}" for node, level in NODESET.items()]
    rows = [" ".join(words[start:start + 6]) for start in range(0, len(words), 6)]
    return "\n".join([
        "* START STATE OF THE BLOCK: node names of xschem/track_hold.sch, change them with the block",
        "* Start the nodes that no device holds in hold: the held value, p behind the off Ma and the",
        "* middle node of the MNx stack",
        f".ic {ics}",
        "* Hint the operating point with the hold state of the main nodes, as the gate drive deck does",
        ".nodeset " + rows[0],
        *("+ " + row for row in rows[1:]),
        "* END OF THE START STATE",
    ])


def held_lines():
    """The lines that read the held samples and write them for benches/fft.py."""
    first = FIRST_READ_NS * 1e-9
    return [
        "",
        f"* {RECORD} held samples, each v(vout) just before the next clock fall",
        f"let sample_time = vector({RECORD})",
        f"let held = vector({RECORD})",
        "let k = 0",
        f"while k < {RECORD}",
        f"  let read_at = {first:.10g} + k * {PERIOD_NS * 1e-9:g}",
        "  meas tran held_v find v(vout) at=$&read_at > /dev/null",
        "  let sample_time[k] = read_at",
        "  let held[k] = held_v",
        "  let k = k + 1",
        "end",
        "",
        f"* write them as time and value to {HELD_FILE} in the run folder, for benches/fft.py",
        "setscale sample_time",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {HELD_FILE} held",
    ]


HELD_LINES = held_lines()


def control(periods=RECORD, held=True):
    """The parameter rs, the accuracy options and the .control section, over a number of periods
    from the first sampled track, with the held samples written when held is true."""
    current_to = CURRENT_FROM_NS + periods * PERIOD_NS
    stop = FIRST_READ_NS + (periods - 1) * PERIOD_NS + 0.1 if held else current_to
    return "\n".join([
        "* source resistance, 50 Ohm for thd and active; thd_source_4k7 sets 4.7 kOhm",
        f".param rs={SOURCE_OHM}",
        *ACCURACY,
        f".option reltol={RELTOL}",
        ".control",
        "set num_threads=1",
        f"tran 0.1n {fmt(stop)}n 0 {MAX_STEP}",
        "",
        "* the source resistance that this run used",
        "let rs_ohm = @rsrc[resistance]",
        "print rs_ohm",
        "",
        f"* mean supply and vin currents over {periods} periods from {CURRENT_FROM_NS} ns, drawn into the block",
        f"meas tran i_supply avg i(vsupply) from={CURRENT_FROM_NS}n to={fmt(current_to)}n",
        f"meas tran i_source avg i(vsrc) from={CURRENT_FROM_NS}n to={fmt(current_to)}n",
        "let i_avg_ua = -i_supply * 1e6",
        "let i_vin_ua = -i_source * 1e6",
        "print i_avg_ua i_vin_ua",
    ] + (HELD_LINES if held else []) + [
        ".endc",
    ])


def code_block(name, value, place):
    x, y = place
    return f'C {{devices/code_shown.sym}} {x} {y} 0 0 {{name={name} only_toplevel=true value="{escape(value)}"}}'


# What each testbench writes: its note, its periods and whether it reads the held samples
BENCHES = {
    "thd_tb": ("Testbench of the thd and thd_source_4k7 benches: fs 10 MS/s, fin 7/64 fs, 2.8 Vpp around "
               "1.65 V through rs, 20 fF on vout, 64 held samples after one settling period.", RECORD, True),
    "active_tb": ("Testbench of the active bench: the stimulus of thd_tb, and the mean supply current over "
                  "16 periods after one settling period.", ACTIVE_PERIODS, False),
}


def schematic(bench="thd_tb"):
    note, periods, held = BENCHES[bench]
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{Written by thd_tb_sch.py: edit that script and run it again. {note}}} -400 -300 0 0 0.3 0.3 {{}}"]
    labels = 0
    for kind, name, nets, params, (x, y) in INSTANCES:
        properties = f"name={name} {params}".strip()
        lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{{escape_braces(properties)}}}")
        for pin, net in nets.items():
            px, py = PINS[kind][pin]
            ex, ey = (px, py + (20 if py > 0 else -20)) if abs(py) >= abs(px) else (px + (20 if px > 0 else -20), py)
            labels += 1
            lines.append(f"N {x + px} {y + py} {x + ex} {y + ey} {{lab={net}}}")
            flip = 1 if ex > px or (ex == px and px >= 0) else 0
            lines.append(f"C {{lab_pin.sym}} {x + ex} {y + ey} 0 {flip} "
                         f"{{name=l{labels} sig_type=std_logic lab={net}}}")
    lines.append(code_block("START_STATE", start_state(), (-400, 600)))
    lines.append(code_block("NGSPICE", control(periods, held), (400, 600)))
    return "\n".join(lines) + "\n"


def escape_braces(text):
    """Braces inside an instance's properties, escaped as xschem stores them."""
    return text.replace("{", "\\{").replace("}", "\\}")


def main():
    parser = argparse.ArgumentParser(description="write xschem/thd_tb.sch and xschem/active_tb.sch")
    parser.add_argument("--folder", default=str(HERE))
    args = parser.parse_args()
    for bench in BENCHES:
        path = Path(args.folder) / f"{bench}.sch"
        path.write_text(schematic(bench))
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
