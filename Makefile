# Phase shifter: netlists, demo and checks
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := injector oscillator buffer polyphase selector bias control
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1p20V_27C
SHELL := bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all netlists demo test check signoff pending hot-corner clean

all: netlists demo

netlists: $(NETLISTS)

# xschem wants a writable HOME with a .xschem folder, so it gets one of its own
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile xschem/xschemrc -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

# typical lock: phase and output power of each code at both Vtune ends
demo: netlists
	signoff sim signoff/phase_shifter.toml lock --corner $(CORNER) | tee build/demo.log
	@grep -E '^(phase|pout)_(low|high)_[01]{2}_' build/demo.log

test:
	tclsh tests/all.tcl

signoff: netlists
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# own stand-in for the hot corner, outside CI (see doc/failures/varactor_hot_model.rst)
hot-corner: netlists
	tclsh benches/hot_corner.tcl lock | tee build/hot_corner_lock.log
	tclsh benches/hot_corner.tcl range | tee build/hot_corner_range.log

pending:
	@cat signoff/pending

check: netlists test signoff

clean:
	rm -rf build
