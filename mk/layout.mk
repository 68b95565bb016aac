# this file must not change the top Makefile's default goal
LAYOUT_SAVED_GOAL := $(.DEFAULT_GOAL)

LAYOUT_PDK_ROOT ?= $(if $(PDK_ROOT),$(PDK_ROOT),/opt/pdk)
LAYOUT_RC       := $(LAYOUT_PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS      := build/layout/biquad_core.gds

.PHONY: layout layout-pex layout-png

# the GDS; the script reads the sizes from spice/*.sp, so it always runs (2 s)

layout:
	@mkdir -p build/layout
	@rm -f $(LAYOUT_GDS)
	PDK_ROOT=$(LAYOUT_PDK_ROOT) magic -dnull -noconsole -rcfile $(LAYOUT_RC) layout/biquad_core.tcl \
		< /dev/null > build/layout/magic.log 2>&1; \
	grep -q '^biquad_core: ' build/layout/magic.log && test -s $(LAYOUT_GDS) || \
		{ grep -A40 'problems:' build/layout/magic.log || tail -n 30 build/layout/magic.log; exit 1; }
	@grep '^biquad_core: ' build/layout/magic.log

# the netlist that the rows simulate: signoff's extraction of the GDS, with the schematic's
# selft=0 on each npn13g2 (signoff writes nx only, and the kit's default self-heating stalls
# the operating point)
layout-pex: layout
	$(SIGNOFF) extract signoff/biquad_core.toml biquad_core
	tclsh layout/biquad_core_pex.tcl build/extracted/biquad_core.spice build/layout/biquad_core.spice

# the picture of the layout in doc/
layout-png: layout
	klayout -zz -r layout/biquad_core_png.py -rd gds=$(LAYOUT_GDS) -rd png=doc/biquad_core_layout.png

.DEFAULT_GOAL := $(LAYOUT_SAVED_GOAL)
