# JABS

JABS is a library of 3.3 V analog layout primitives for the IHP SG13G2 process and of the blocks built from them. Every device is a thick-oxide `sg13_hv_nmos` or `sg13_hv_pmos`, every capacitor a `cap_cmim` and every resistor an `rppd`. Layouts are drawn by Magic Tcl generators, schematics are drawn in xschem, and testbenches run in ngspice with the kit's models. The first block is a bootstrapped track-and-hold with a pre-charge phase for a wake-up receiver, after "Reduction of Bootstrapped Switch Area Consumption Using Pre-Charge Phase" (Sect. 3).

## Setup and use

You need a machine with the open-source analog tools and the IHP kit installed (Magic, Netgen, KLayout, ngspice, xschem, Tcl and Python 3 with the `klayout` module) and the sign-off command `signoff`. The project sets `PDK=ihp-sg13g2` itself. Two commands cover set-up and daily work, starting from a fresh clone:

| command | what it does |
|---|---|
| `make` | makes the Python environment in `build/venv` if it is missing, builds every layout and netlist from source and runs sign-off of the track-and-hold |
| `make test` | runs the project's own tests and every sign-off configuration; the track-and-hold sign-off, the longest part, runs again only if one of its inputs changed since `make` ran it |
| `make characterise` | runs `signoff/track_hold_char.toml` outside CI: the track-and-hold sign-off with the enable, THD, active, 4.7 kOhm THD and pedestal benches and the planted faults on the schematic |

The Python environment is made from `$PYTHON_EXE` where that is set, else from the first of `python3` and `/opt/eda/bin/python3` that imports `klayout`. It sees that interpreter's packages and adds the pinned versions of `requirements.txt`, and it is made again when that file changes. Build products go to `build/`, which is never committed.

CI runs `bash .ci/run` on a clean clone. The script adds only the Debian packages that are missing (Tcl, make, patch, rsync), stops if a tool that no package provides is absent, and then runs `make` and `make test`, so every CI run repeats the two commands above.

## Track-and-hold schematics

`xschem/track_hold.sch` is the schematic of the block and `xschem/track_hold_conv.sch` the conventional switch of Fig. 2 of the reference, which has the same ports, devices, sizes and logic without Ma, Mblk, the capacitor on `p` and the gate feedback. Both are written by `xschem/track_hold_sch.py` (change the script and run it again rather than edit a schematic). The block follows the device table and rules 1 to 10 of the architecture with the sizes of the hand analysis (MS 8 / 0.6 µm in 2 fingers, Cboot a 21.04 µm cap_cmim, a 25.77 µm hold capacitor, Ma 2 / 0.5 µm) and the project's logic cells, and it turns MS off with the one fall of `g` of rule 11: at the hold edge Mbp opens, a command capacitor sets a latch inside the `t`-`b` domain, MPcon's own gate node turns it off, and a pull device takes `g` to `b` while `b` still holds `vin`; only then do the transmission gate open, MNbot ground `b` (and `g` with it) and `x` rise. `doc/design_review.rst` (section Cut-off of rule 11 in the schematic) keeps each attempt and the figures. `make netlists` netlists both with xschem into `build/spice/`, and `tests/test_track_hold_netlist.py` holds the netlists to the rated lengths of rule 10 and runs the gate drive bench at tt against the hand analysis.

The benches of the schematic are in `benches/track_hold/` and `xschem/`. These run in `signoff/track_hold.toml`, and so in CI, at every locked corner:

| bench | what it prints | how it runs |
|---|---|---|
| `vgs` | gate drive at five DC levels, V(`g`) when VS2 falls, the pedestal at each level, the mean `vin` current at 3.05 V | `run_vgs.py` runs `vgs.sp`, or `vgs_worst.sp` (3.05 V alone) for a mismatch sample |
| `stress` | largest gate and drain voltage of any device, its time above 3.3 V, the largest junction forward bias and V(`p`) minus VDD, before the input step and, with the prefix `step_`, after it | `run_stress.py` runs `stress.sp` with 10 ps steps, saving every device node, and judges it with `benches/stress.py` |
| `standby` | supply current with `en` low and the clock stopped high, stopped low and running | `standby.sp` |

Five benches run only in `signoff/track_hold_char.toml`, the characterisation configuration, which includes `signoff/track_hold.toml` and which you run with `make characterise` outside CI. The cut-off of rule 11 about doubled the simulation time of every bench, and one run of `signoff run signoff/track_hold.toml -j 5` with all of them, on the schematic of commit 89acf43 before they moved, took 195 min of CPU (41 min on 8 cores of a shared machine), which CI cannot afford within its hour on 2 cores: a THD run takes about 9 min of CPU a corner and an enable run about 10 min. Their rows stay in `signoff/pending` until CI can run them. The same configuration holds the planted faults `cboot_one_unit_vgs` and `cboot_one_unit_thd` (`tests/faults/`).

| bench | what it prints | how it runs |
|---|---|---|
| `enable` | time from `en` rising to the end of the first settled hold edge, at four phases of `en` and both ends of the range | `enable.sp`, judged by `benches/enable.py` |
| `thd` | THD of 64 held samples by FFT and by a sine fit, their difference, SINAD and each harmonic, with the 7/64 fs sine of the THD row through 50 Ohm | `build/spice/thd_tb.spice`, netlisted from `xschem/thd_tb.sch` (written by `xschem/thd_tb_sch.py`), judged by `benches/fft.py` |
| `active` | mean supply current over 16 periods with the THD stimulus | `build/spice/active_tb.spice`, from `xschem/active_tb.sch` (the same writer) |
| `thd_source_4k7` | as `thd`, with 4.7 kOhm in series with the source (the row's `at = {rs = 4700}`), and the mean `vin` current | `build/spice/thd_tb.spice` and `benches/fft.py` |
| `pedestal` | held value minus input at nine DC levels, their spread, and the largest deviation from a straight line with its level; a mismatch sample runs the two ends of the range on one copy | `run_pedestal.py` runs `pedestal.sp`, or `pedestal_ends.sp` for a mismatch sample, and `benches/pedestal.py` reads the figures |

To run one bench while you design, use `signoff sim signoff/track_hold.toml BENCH --schematic --samples 0`, and add `--corner NAME` for one corner. `make phases` writes `doc/phase_table.md`, the state of every device in each phase, from the stress run at tt.

## Sign-off

`signoff` is a tool that the project needs, installed on the machine and not part of this repository. It runs the kit's DRC and LVS, extracts parasitics, runs the testbenches on the extracted netlists at the locked corners, and holds each figure against the specification. Each configuration is in `signoff/NAME.toml` and includes the locked specification `signoff/NAME.limits.toml`.

| configuration | contents |
|---|---|
| `signoff/primitives.toml` | the generator sweep, with the primitives' own benches |
| `signoff/track_hold.toml` | the track-and-hold (no layout yet), with the benches that CI can afford |
| `signoff/track_hold_char.toml` | the same with the benches and faults that run only outside CI (`make characterise`) |

Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the list of open items, which CI prints at the end of every run. No release is cut while that list holds a row.

## Primitives

Each primitive is one Magic Tcl file in `primitives/`, with a drawing procedure over a parameter dict and a separate procedure that writes the netlist that the same parameters must give, so LVS compares two independent descriptions. The sweep instances are listed in `primitives/sweep.tcl`.

The layout rules allow gates down to 0.45 µm for `sg13_hv_nmos` and 0.40 µm for `sg13_hv_pmos` (Gat.a3, Gat.a4). `matched_pair` and `mirror` accept both minimums, while `hv_switch` stops at 0.45 µm for either type. The SG13G2 Process Specification (Rev. 1.2, sections 2.4 and 2.5) rates a gate voltage of 3.3 V only from L = 0.6 µm (nmos) and L = 0.5 µm (pmos), so every device of a signed-off block is drawn at or above those lengths. The sweep holds `hv_switch` at both rated lengths and at L = 3 µm, each with its own on-resistance row.

| generator | parameters | drawn |
|---|---|---|
| `hv_switch` | type, finger width, L, fingers, dummies per side, ring | multi-finger hv device with shorted dummy fingers at both ends |
| `mim_array` | unit size, rows, columns, groups, pattern, dummy ring | cap_cmim units in common centroid for up to two groups, with a ring of dummy units |
| `ptap_ring` | inner box, ring width, net, enclosed device | closed substrate tie ring |
| `nwell_ring` | inner box, ring width, net, enclosed device | closed n-well tie ring inside its n-well |
| `matched_pair` | type, finger width, L, fingers per device, pattern, dummies per side, ring | two equal devices, interdigitated or in common centroid, with dummies at both ends |
| `mirror` | type, unit finger width, L, ratio, dummies per side, ring | 1:N mirror from two-finger units, the output placed symmetrically about the diode-connected reference |
| `inverter`, `nand2`, `nor2`, `or2` | drive, nmos and pmos width and length | 3.3 V gates of own design, pmos over nmos with shared gates, vdd and vss rails with their ties |
| `delay` | stages, load per stage, channel length, widths | inverter chain of long-channel stages with a cap_cmim load on each stage output |

The logic cells have fixed ports and input order, which the block relies on.

| cell | ports | input order |
|---|---|---|
| `inverter` | `a y vdd vss` | |
| `nand2` | `a b y vdd vss` | the nmos on `a` is next to `vss` |
| `nor2` | `a b y vdd vss` | the pmos on `a` is next to `vdd` |
| `or2` | `a b y vdd vss` | a `nor2` in the same order, then an inverter |
| `delay` | `a y vdd vss` | an even stage count does not invert |

Each logic cell also has an xschem schematic and symbol in `xschem/`, drawn from the kit's symbols, and a test netlists it with xschem in batch mode and compares it with the generator's netlist. The benches `benches/primitives/logic.sp`, `delay.sp` and `leakage.sp` give the output levels over every input vector, the propagation delay into 20 fF and the leakage of each static input state, with their rows in `signoff/primitives.toml`.

To draw one instance and write its netlist, run `make build/gds/CELL.gds build/spice/CELL.spice`.

## Own checks

`checks/rings.py` (KLayout Python) reads every built GDS of the sweep and confirms what extraction cannot: that each substrate and n-well tie ring is one closed loop of tap diffusion around all gates of its cell, and that every `hv_switch`, `matched_pair` and `mirror` row has its dummy fingers at both ends. It prints a line per cell, and `ring open` or `dummy missing` with the side and place. `make test` runs it, and the fault `ring_gap` in `signoff/primitives.toml` shows that it catches a gap in `ptap_ring`.

Two rules of the kit are measured again by own scripts, because the kit's deck is weaker than their text on this machine. `checks/latchup.py` holds every point of N+ outside a well to 20 µm from a substrate tie (LU.b) and prints the largest distance of each cell and its place. `checks/wide_spacing.py` holds the space beside wide Metal1 to Metal5 and TopMetal2 lines and prints the smallest margin on each layer and its place. The kit's deck flags N+ only where no tie grown by 20 µm touches it, and it leaves out a pair of lines that are both wide, so both gaps stay in `signoff/pending` as `tool:` rows while the own checks stand in. `make test` runs both checks on every built GDS.

## Hand analysis

`analysis/` recomputes Eq. 12, 13 and 17 of the reference from device figures that ngspice gives for the kit's hv models at the locked corners, sizes the main switch, Cboot and the hold capacitor, and writes the report `doc/hand_analysis.md`. The report is generated, so you change the scripts and run `make hand` (about six minutes on two cores) rather than edit it. `make test` runs the tests of every script and checks the report's device figures against a fresh run at tt.

| script | what it gives |
|---|---|
| `analysis/devices.py` | gate, overlap and junction capacitance, threshold against body bias, on-resistance and leakage of the hv devices |
| `analysis/bootstrap.py` | Eq. 12, 13 and 17, the direct solve of Eq. 12 against Eq. 13, the charge budget and the static stress table |
| `analysis/sizing.py` | the capacitance budget of `g` and `t` and Cboot at every corner |
| `analysis/ms_thd.py` | THD of the main switch driven by an ideal Eq. 13 gate, with the hold capacitor grounded or sampled on its bottom plate |
| `analysis/spectrum.py` | THD, SINAD and the sine-fit THD of a coherent record of held samples |
| `analysis/ma_sizing.py` | the time that Ma and Mblk need to pre-charge `g` to within 0.1 V of VDD, the choice of Ma, and the delay cell that covers it |
| `analysis/hand_report.py` | the report |

## Repository

| folder | contents |
|---|---|
| `analysis/` | hand analysis and sizing |
| `primitives/` | Magic Tcl generators and their netlist writers |
| `xschem/` | schematics and symbols of the logic cells, and the xschemrc that sets the kit |
| `checks/` | own layout checks in KLayout Python |
| `benches/` | testbenches and post scripts |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `doc/` | design review table, generated hand analysis report and user documents |
| `tests/` | tests, with `cases/` written here, `fixtures/` from elsewhere and `faults/` patches |
