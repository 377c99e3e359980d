# JABS build and sign-off

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= python3
SIGNOFF ?= signoff

CELLS := $(shell tclsh primitives/cells.tcl)
GDS := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)
GENERATOR_FILES := primitives/lib.tcl primitives/sweep.tcl primitives/build.tcl primitives/netlist.tcl

.PHONY: all layouts netlists signoff signoff-primitives signoff-track_hold test unit clean

all: layouts netlists signoff-track_hold

layouts: $(GDS)
netlists: $(SPICE)

# draw one sweep instance
build/gds/%.gds: $(GENERATOR_FILES) primitives/*.tcl
	@mkdir -p build/gds
	cd build/gds && CELL=$* $(MAGIC) ../../primitives/build.tcl > $*.log 2>&1 || { cat $*.log; exit 1; }
	@grep '^build:' build/gds/$*.log

# write its netlist apart from the layout
build/spice/%.spice: $(GENERATOR_FILES) primitives/*.tcl
	@mkdir -p build/spice
	tclsh primitives/netlist.tcl $* > $@.tmp && mv $@.tmp $@

# sign-off runs
signoff: signoff-primitives signoff-track_hold

signoff-primitives: layouts netlists
	$(SIGNOFF) run signoff/primitives.toml

signoff-track_hold:
	$(SIGNOFF) run signoff/track_hold.toml

# own tests, then every sign-off configuration
unit: layouts netlists
	$(PYTHON) -m pytest -q tests

test: unit signoff

clean:
	rm -rf build
