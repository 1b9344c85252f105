# Phase shifter: kit overlay, netlists, demo and checks
OVERLAY := $(CURDIR)/build/pdk
# The installed kit: PDK_ROOT as given, unless it already names the overlay.
KIT_ROOT ?= $(if $(filter $(OVERLAY),$(PDK_ROOT)),/opt/pdk,$(or $(PDK_ROOT),/opt/pdk))
export PDK_ROOT := $(OVERLAY)
export PDK := ihp-sg13g2

CELLS := injector oscillator buffer polyphase selector bias control
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1p20V_27C
SHELL := bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all overlay netlists layout pictures demo test check signoff crossings results pending clean

all: netlists demo

# Every tool reads the kit through the overlay, whose varactor wrappers carry the kit's later
# hot-corner fix (doc/failures/varactor_hot_model.rst).
overlay: $(OVERLAY)/.built

$(OVERLAY)/.built: tcl/kit_overlay.tcl
	tclsh tcl/kit_overlay.tcl $(KIT_ROOT) $(OVERLAY)
	@touch $@

netlists: $(NETLISTS)

# xschem wants a writable HOME with a .xschem folder, so it gets one of its own
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(OVERLAY)/.built
	@mkdir -p build/netlist build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile xschem/xschemrc -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

# Layouts: Magic draws each block from its script, and the EXTBlock layer that Magic leaves out
# of rppd is added after. Magic exits 0 even when its script stops on an error, so its GDS is
# removed first and the next step fails on it.
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := oscillator buffer polyphase selector
LAYOUT := $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%_extracted.spice)

layout: $(LAYOUT)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py $(OVERLAY)/.built
	@mkdir -p build/layout
	rm -f build/layout/$*_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	klayout -b -r layout/extblock.py -rd source=build/layout/$*_magic.gds -rd target=$@

# the kit's PCell gives the oscillator's varactors, and its netlist is the project's own
build/layout/oscillator.gds: layout/svaricap.py

build/layout/oscillator_extracted.spice: build/layout/oscillator.gds layout/extract.tcl build/netlist/oscillator.spice
	tclsh layout/extract.tcl $< oscillator $@ -merge -ports build/netlist/oscillator.spice svaricap

build/layout/%_extracted.spice: build/layout/%.gds layout/extract.tcl build/netlist/%.spice
	tclsh layout/extract.tcl $< $* $@ -merge -ports build/netlist/$*.spice

$(DRAWN:%=build/layout/%_extracted.spice): layout/devices.tcl

# the committed pictures of the layouts (doc/layout.rst)
pictures: $(DRAWN:%=build/layout/%.gds) layout/picture.py
	for cell in $(DRAWN); do \
	  klayout -zz -r layout/picture.py -rd gds=build/layout/$$cell.gds -rd png=doc/images/$${cell}_layout.png || exit 1; \
	done

# typical lock: phase and output power of each code at both Vtune ends
demo: netlists
	signoff sim signoff/phase_shifter.toml lock --corner $(CORNER) | tee build/demo.log
	@grep -E '^(phase|pout)_(low|high)_[01]{2}_' build/demo.log

test: overlay
	KIT_ROOT=$(KIT_ROOT) tclsh tests/all.tcl

# The configurations run side by side, so that the small ones fill the cores that the whole
# circuit's last long runs leave idle. Each log is printed whole once all have finished.
signoff: netlists layout
	@mkdir -p build; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/signoff_$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff_$$(basename $$config .toml).log; done; \
	exit $$status

# shortest bench of each block at the crossings, outside CI (doc/crossings.rst)
JOBS ?= 4
crossings: netlists
	tclsh benches/blocks/crossings.tcl $(JOBS) | tee build/crossings.txt

# README's results table from the last sign-off's values, named by RUN
RUN ?= last make signoff
results:
	tclsh scripts/results_table.tcl "$(RUN)" $(foreach config,$(CONFIGS),$(config) build/signoff/$(basename $(notdir $(config)))/spec/values.csv)

pending:
	@cat signoff/pending

check: netlists test signoff

clean:
	rm -rf build
