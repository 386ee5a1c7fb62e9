# Drawn bgr_core: make layout, make pex, make layout-png
#
# make layout  draws build/layout/bgr_core.gds from cells/bgr_core.cir, then
#              runs the kit's DRC decks through signoff (zero errors or the
#              target fails) and the project's own latch-up and wide-metal
#              spacing checks
# make pex     the LVS match and the capacitance-only extraction, which
#              writes build/extracted/bgr_core.spice
# make layout-png  redraws doc/bgr_core_layout.png from the GDS

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CONFIG := signoff/core.toml
CORE_GDS := build/layout/bgr_core.gds

.PHONY: layout pex layout-png

$(CORE_GDS): cells/bgr_core.cir layout/bgr_core.tcl layout/finish_gds.py
	@mkdir -p build/layout
	BGR_CIR=cells/bgr_core.cir BGR_GDS=build/layout/bgr_core_magic.gds \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/bgr_core.tcl > build/layout/magic.log 2>&1 \
	    || { tail -5 build/layout/magic.log >&2; exit 1; }
	$(LAYOUT_PYTHON) layout/finish_gds.py build/layout/bgr_core_magic.gds $@ bgr_core

layout: $(CORE_GDS)
	signoff run -j 2 $(CORE_CONFIG) --only drc
	$(LAYOUT_PYTHON) scripts/check_latchup.py $(CORE_GDS)
	$(LAYOUT_PYTHON) scripts/check_wide_spacing.py $(CORE_GDS)

pex: $(CORE_GDS) build/cells/bgr_core.spice
	signoff extract $(CORE_CONFIG) bgr_core

layout-png: $(CORE_GDS)
	$(LAYOUT_PYTHON) layout/bgr_core_png.py $(CORE_GDS) doc/bgr_core_layout.png
