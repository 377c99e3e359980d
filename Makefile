# JABS build and sign-off

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF ?= signoff

# Python environment on top of the interpreter that has klayout
VENV := build/venv
VENV_STAMP := $(VENV)/.installed
PYTHON ?= $(VENV)/bin/python
BASE_PYTHON = $(or $(PYTHON_EXE),$(shell for p in python3 /opt/eda/bin/python3; do $$p -c 'import klayout.db' 2>/dev/null && command -v $$p && break; done))

CELLS := $(shell tclsh primitives/cells.tcl)
GDS := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)
GENERATOR_FILES := primitives/lib.tcl primitives/sweep.tcl primitives/build.tcl primitives/netlist.tcl

.PHONY: all venv layouts netlists hand phases characterise signoff signoff-primitives signoff-track_hold test unit clean

all: venv layouts netlists signoff-track_hold

venv: $(VENV_STAMP)

# make the environment once, and again when the pins change
$(VENV_STAMP): requirements.txt
	@test -n "$(BASE_PYTHON)" || { echo "make: no Python with the klayout module found; set PYTHON_EXE"; exit 1; }
	@echo "venv: $(VENV) from $(BASE_PYTHON)"
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/python -c "import klayout.db, numpy, scipy, pytest"
	@touch $@

layouts: $(GDS)
netlists: $(SPICE) build/spice/track_hold.spice build/spice/track_hold_conv.spice build/spice/thd_tb.spice build/spice/active_tb.spice

# draw one sweep instance
build/gds/%.gds: $(GENERATOR_FILES) primitives/*.tcl
	@mkdir -p build/gds
	cd build/gds && CELL=$* $(MAGIC) ../../primitives/build.tcl > $*.log 2>&1 || { cat $*.log; exit 1; }
	@grep '^build:' build/gds/$*.log

# write its netlist apart from the layout
build/spice/%.spice: $(GENERATOR_FILES) primitives/*.tcl
	@mkdir -p build/spice
	tclsh primitives/netlist.tcl $* > $@.tmp && mv $@.tmp $@

# netlist the track-and-hold schematics with xschem
build/spice/track_hold.spice build/spice/track_hold_conv.spice: build/spice/%.spice: xschem/*.sch xschem/*.sym xschem/xschemrc
	@mkdir -p build/spice
	cd xschem && xschem -n -s -q --no_x --netlist_path ../build/spice $*.sch
	@test -s $@ || { echo "make: xschem wrote no $@"; exit 1; }

# netlist the THD and active testbenches with xschem as top-level decks, not subcircuits
build/spice/thd_tb.spice build/spice/active_tb.spice: build/spice/%.spice: xschem/*.sch xschem/*.sym xschem/xschemrc
	@mkdir -p build/spice
	cd xschem && xschem -n -s -q --no_x --tcl 'set top_is_subckt 0' --netlist_path ../build/spice $*.sch
	@test -s $@ || { echo "make: xschem wrote no $@"; exit 1; }

# hand analysis report, which takes some minutes and is committed
hand: venv
	@mkdir -p build/analysis
	$(PYTHON) analysis/ms_thd.py --json build/analysis/ms_thd.json
	$(PYTHON) analysis/hand_report.py --thd build/analysis/ms_thd.json --out doc/hand_analysis.md

# phase table from the stress run at tt, committed
phases: venv netlists
	$(SIGNOFF) sim signoff/track_hold.toml stress --schematic --samples 0 --corner tt
	$(PYTHON) analysis/phase_table.py --run build/signoff/track_hold.sim.stress/spec/stress/tt --out doc/phase_table.md

# characterisation outside CI: the sign-off of the track-and-hold with the benches that CI leaves
# out for its time budget, and the planted faults on the schematic
characterise: venv netlists
	$(SIGNOFF) run signoff/track_hold_char.toml --out build/signoff/track_hold_char

# sign-off runs
signoff: signoff-primitives signoff-track_hold

signoff-primitives: venv layouts netlists
	$(SIGNOFF) run signoff/primitives.toml

# The track-and-hold sign-off takes most of a CI run, so make runs it once and make test runs it
# again only when one of its inputs has changed since
TRACK_HOLD_INPUTS := $(VENV_STAMP) build/spice/track_hold.spice $(wildcard signoff/track_hold.* benches/track_hold/*) \
	signoff/pending benches/stress.py benches/enable.py benches/deck_runner.py analysis/primitive_hand.py \
	build/spice/thd_tb.spice build/spice/active_tb.spice benches/fft.py analysis/spectrum.py benches/pedestal.py
TRACK_HOLD_STAMP := build/track_hold.signed

signoff-track_hold: $(TRACK_HOLD_STAMP)

$(TRACK_HOLD_STAMP): $(TRACK_HOLD_INPUTS)
	$(SIGNOFF) run signoff/track_hold.toml
	@touch $@

# own tests, then every sign-off configuration
unit: venv layouts netlists
	$(PYTHON) -m pytest -q tests
	$(PYTHON) checks/rings.py
	$(PYTHON) checks/latchup.py --gds-dir build/gds
	$(PYTHON) checks/wide_spacing.py --gds-dir build/gds

test: unit signoff

clean:
	rm -rf build
