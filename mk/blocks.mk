# blocks.mk -- benches of the support blocks (level_shifter, vddl_detect).
#
# make blocks-test : runs each bench at tt, ss_cold and ff_hot, each in its
# own folder build/blocks/<corner>/<block>/, then tests/blocks/check.tcl
# judges the logs; fails on any figure out of bounds or missing.

# this file must not change the top Makefile's default goal
BLOCKS_SAVED_GOAL := $(.DEFAULT_GOAL)

BLOCKS_RUN     := build/blocks
BLOCKS_NAMES   := level_shifter vddl_detect
BLOCKS_CORNERS := tt ss_cold ff_hot
BLOCKS_PDK_ROOT ?= $(if $(PDK_ROOT),$(PDK_ROOT),/opt/pdk)
BLOCKS_SPICEINIT := $(BLOCKS_PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

# corner -> model section, temperature, VDDA, VDDL
BLOCKS_tt      := mos_tt 27 1.5  1.2
BLOCKS_ss_cold := mos_ss 0  1.45 1.14
BLOCKS_ff_hot  := mos_ff 70 1.55 1.26

BLOCKS_LOGS := $(foreach c,$(BLOCKS_CORNERS),$(foreach b,$(BLOCKS_NAMES),$(BLOCKS_RUN)/$(c)/$(b)/$(b)_tb.log))

.PHONY: blocks-test blocks-clean
blocks-test: $(BLOCKS_LOGS)
	tclsh tests/blocks/check.tcl $(BLOCKS_RUN)

# $(1) corner, $(2) block
define BLOCKS_RUN_RULE
$(BLOCKS_RUN)/$(1)/$(2)/$(2)_tb.log: spice/$(2).sp tests/blocks/$(2)_tb.sp mk/blocks.mk
	@mkdir -p $$(@D)
	cp $(BLOCKS_SPICEINIT) $(BLOCKS_RUN)/.spiceinit
	cp $(BLOCKS_RUN)/.spiceinit $$(@D)/.spiceinit
	cp spice/$(2).sp tests/blocks/$(2)_tb.sp $$(@D)/
	printf '* corner $(1)\n.lib cornerMOShv.lib %s\n.temp %s\n.param vdda=%s vddl=%s\n' $(BLOCKS_$(1)) > $$(@D)/corner.inc
	cd $$(@D) && PDK_ROOT=$(BLOCKS_PDK_ROOT) PDK=ihp-sg13g2 ngspice -b $(2)_tb.sp > $(2)_tb.log 2>&1 || echo "ngspice exited with $$$$?" >> $(2)_tb.log
endef
$(foreach c,$(BLOCKS_CORNERS),$(foreach b,$(BLOCKS_NAMES),$(eval $(call BLOCKS_RUN_RULE,$(c),$(b)))))

blocks-clean:
	rm -rf $(BLOCKS_RUN)/tt $(BLOCKS_RUN)/ss_cold $(BLOCKS_RUN)/ff_hot $(BLOCKS_RUN)/.spiceinit

.DEFAULT_GOAL := $(BLOCKS_SAVED_GOAL)
