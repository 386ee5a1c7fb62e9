# Drawn bgr_core: layout, DRC, extraction

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CONFIG := signoff/core.toml
CORE_GDS := build/layout/bgr_core.gds
CORE_EXTRACTED := build/extracted/bgr_core.spice
CORE_SIM := build/extracted/bgr_core_sim.spice

.PHONY: layout layout-rules pex layout-png

$(CORE_GDS): cells/bgr_core.cir layout/bgr_core.tcl layout/finish_gds.py
	@mkdir -p build/layout
	BGR_CIR=cells/bgr_core.cir BGR_GDS=build/layout/bgr_core_magic.gds \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/bgr_core.tcl > build/layout/magic.log 2>&1 \
	    || { tail -5 build/layout/magic.log >&2; exit 1; }
	$(LAYOUT_PYTHON) layout/finish_gds.py build/layout/bgr_core_magic.gds $@ bgr_core

layout: $(CORE_GDS) layout-rules
	signoff run -j 2 $(CORE_CONFIG) --only drc

# our own measures of LU.b and of the spacing beside wide lines
layout-rules: $(CORE_GDS)
	$(LAYOUT_PYTHON) scripts/check_latchup.py $(CORE_GDS)
	$(LAYOUT_PYTHON) scripts/check_wide_spacing.py $(CORE_GDS)

$(CORE_EXTRACTED): $(CORE_GDS) build/cells/bgr_core.spice
	signoff extract $(CORE_CONFIG) bgr_core

# the netlist that every row of the macro simulates
$(CORE_SIM): $(CORE_EXTRACTED) scripts/core_for_sim.tcl
	tclsh scripts/core_for_sim.tcl $< $@

pex: $(CORE_SIM)

layout-png: $(CORE_GDS)
	$(LAYOUT_PYTHON) layout/bgr_core_png.py $(CORE_GDS) doc/bgr_core_layout.png
