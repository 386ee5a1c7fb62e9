# incurveref build, simulation and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG := signoff/incurveref.toml
CORNER ?= tt
VDD ?= 3.3
TEMP ?= 27
CORNERS := tt slow_cold fast_hot

CELLS := bgr_core core_frame trim_dac error_amp startup window_comp level_up core_sense
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/cells/%.spice)
SEQUENCER := build/rtl/sequencer.spice
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
COSIM_TOP := build/netlist/incurveref_cosim.spice
STATIC_TOP := build/netlist/incurveref_static.spice

.PHONY: all netlists schematics sim trim tc wake wake-mismatch test layout pex model clean

all: netlists

netlists: $(NETLISTS) $(SEQUENCER) $(COSIM_TOP) $(STATIC_TOP) build/extracted/bgr_core_sim.spice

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

# The gate netlist for d_cosim. Icarus cannot model the cells' edge-sensitive
# ifnone paths and says so once for each; those delays are zero anyway.
build/rtl/sequencer.vvp: rtl/sequencer_cosim.sv $(SEQUENCER)
	@rm -f $@
	iverilog -g2012 -o $@ rtl/sequencer_cosim.sv build/rtl/sequencer_synth.v \
	    $(STDCELL_VERILOG)/sg13g2_udp.v $(STDCELL_VERILOG)/sg13g2_stdcell.v \
	    2> build/rtl/iverilog.log || { cat build/rtl/iverilog.log >&2; exit 1; }
	@grep -v 'sorry: ifnone with an edge-sensitive path' build/rtl/iverilog.log >&2 || true

# Top level with the sequencer in Icarus, for the clocked benches
$(COSIM_TOP): netlist/incurveref.spice netlist/sequencer_cosim.spice build/rtl/sequencer.vvp
	@mkdir -p build/netlist
	sed 's/^\(XSEQ .*\) sequencer$$/\1 sequencer_cosim/' netlist/incurveref.spice > $@
	sed 's#@VVP@#$(CURDIR)/build/rtl/sequencer.vvp#' netlist/sequencer_cosim.spice >> $@
	@grep -q '^XSEQ .* sequencer_cosim$$' $@ || { echo "no cosim sequencer in $@" >&2; exit 1; }

# Top level with the sequencer held settled, for operating points and AC runs
$(STATIC_TOP): netlist/incurveref.spice netlist/sequencer_static.spice
	@mkdir -p build/netlist
	sed 's/^\(XSEQ .*\) sequencer$$/\1 sequencer_static/' netlist/incurveref.spice > $@
	cat netlist/sequencer_static.spice >> $@
	@grep -q '^XSEQ .* sequencer_static$$' $@ || { echo "no static sequencer in $@" >&2; exit 1; }

# Whole macro at one corner, supply and temperature
sim: netlists
	@bash -c 'signoff sim $(CONFIG) sim --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP); \
	    status=$$?; times > build/sim.times; exit $$status'; \
	    status=$$?; tail -1 build/sim.times | tr ms '  ' | \
	    awk '{printf "make sim: CPU time %.1f s\n", 60 * $$1 + $$2 + 60 * $$3 + $$4}'; \
	    exit $$status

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

# Wake-up across 10 mismatch samples at the extreme corners, 1 us ramp to
# 3.0 V. The sign-off runs these samples at tt only; this record is kept
# in doc/wake_mismatch.rst, failures included.
wake-mismatch: netlists
	@status=0; for corner in slow_cold fast_hot; do \
	    signoff sim $(CONFIG) wake --corner $$corner --samples 10 \
	        --at vdd=3.0 --at ramp=1u --out build/wake_mismatch/$$corner || status=1; \
	done; exit $$status

test: netlists layout-rules
	tclsh tests/all.tcl
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

include layout/layout.mk

model:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
