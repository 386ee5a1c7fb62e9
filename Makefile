# incurveref build, simulation and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG := signoff/incurveref.toml
CORNER ?= tt
VDD ?= 3.3
TEMP ?= 27
CORNERS := tt slow_cold fast_hot

CELLS := bgr_core core_frame trim_dac error_amp startup window_comp level_up
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/cells/%.spice)
SEQUENCER := build/rtl/sequencer.spice

.PHONY: all netlists schematics sim trim tc wake test layout pex model clean

all: netlists

netlists: $(NETLISTS) $(SEQUENCER)

# Schematics are typed out from the device lists; run after editing a .cir
schematics: $(CELLS:%=cells/%.sch)

cells/%.sch: cells/%.cir scripts/typeout_sch.tcl scripts/cellnet.tcl
	tclsh scripts/typeout_sch.tcl $< $@

# xschem writes the top of a schematic as a commented .subckt; we uncomment it
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells "$${HOME:-/tmp}/.xschem"
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/cells -N $*.raw.spice $*.sch > /dev/null
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/cells/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@" >&2; exit 1; }
	@rm -f build/cells/$*.raw.spice

$(SEQUENCER): rtl/sequencer.sv synth/synth.tcl scripts/spice_from_yosys.tcl
	TMPDIR=/tmp yosys -q -c synth/synth.tcl

# Whole macro at one corner, supply and temperature
sim: netlists
	signoff sim $(CONFIG) sim --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP)

# Production trim at 27 C and 3.3 V, nominal devices at each corner
trim: netlists
	@for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) trim --corner $$corner --samples 0 || exit 1; \
	done

# Box drift at the trimmed code
tc: netlists
	@for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) drift --corner $$corner || exit 1; \
	done

# Supply ramps of 100 ns, 1 us and 50 us, then PD release
wake: netlists
	@for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) wake --corner $$corner --samples 0 || exit 1; \
	done

test: netlists
	tclsh tests/all.tcl
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

include layout/layout.mk

model:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
