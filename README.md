# JABS

JABS is a library of 3.3 V analog layout primitives for the IHP SG13G2 process and of the blocks built from them. Every device is a thick-oxide `sg13_hv_nmos` or `sg13_hv_pmos`, every capacitor a `cap_cmim` and every resistor an `rppd`. Layouts are drawn by Magic Tcl generators, schematics are drawn in xschem, and testbenches run in ngspice with the kit's models. The first block is a bootstrapped track-and-hold with a pre-charge phase for a wake-up receiver, after "Reduction of Bootstrapped Switch Area Consumption Using Pre-Charge Phase" (Sect. 3).

## Setup and use

You need a machine with the open-source analog tools and the IHP kit installed (Magic, Netgen, KLayout, ngspice, xschem, Tcl and Python 3 with the `klayout` module) and the sign-off command `signoff`. The project sets `PDK=ihp-sg13g2` itself. On a fresh machine, run the CI script once, which installs the missing Debian packages and a Python environment in `build/venv`, then builds and tests everything:

```
bash .ci/run
```

After that, two commands cover daily work:

| command | what it does |
|---|---|
| `make` | builds every layout and netlist from source and runs sign-off of the track-and-hold |
| `make test` | runs the project's own tests and every sign-off configuration |

Pass `PYTHON=build/venv/bin/python` to `make test` if your default Python lacks numpy, scipy or pytest. Build products go to `build/`, which is never committed.

## Sign-off

`signoff` is a tool that the project needs, installed on the machine and not part of this repository. It runs the kit's DRC and LVS, extracts parasitics, runs the testbenches on the extracted netlists at the locked corners, and holds each figure against the specification. Each configuration is in `signoff/NAME.toml` and includes the locked specification `signoff/NAME.limits.toml`.

| configuration | contents |
|---|---|
| `signoff/primitives.toml` | the generator sweep, with the primitives' own benches |
| `signoff/track_hold.toml` | the track-and-hold (no layout yet) |

Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the list of open items, which CI prints at the end of every run. No release is cut while that list holds a row.

## Primitives

Each primitive is one Magic Tcl file in `primitives/`, with a drawing procedure over a parameter dict and a separate procedure that writes the netlist that the same parameters must give, so LVS compares two independent descriptions. The sweep instances are listed in `primitives/sweep.tcl`.

| generator | parameters | drawn |
|---|---|---|
| `hv_switch` | type, finger width, L, fingers, dummies per side, ring | multi-finger hv device with shorted dummy fingers at both ends |
| `mim_array` | unit size, rows, columns, groups, pattern, dummy ring | cap_cmim units in common centroid for up to two groups, with a ring of dummy units |
| `ptap_ring` | inner box, ring width, net | closed substrate tie ring |

To draw one instance and write its netlist, run `make build/gds/CELL.gds build/spice/CELL.spice`.

## Repository

| folder | contents |
|---|---|
| `analysis/` | hand analysis and sizing |
| `primitives/` | Magic Tcl generators and their netlist writers |
| `benches/` | testbenches and post scripts |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `doc/` | design review table and user documents |
| `tests/` | tests, with `cases/` written here, `fixtures/` from elsewhere and `faults/` patches |
