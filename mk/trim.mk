# mk/trim.mk - known-answer tests of the trim search's code computation
# (scripts/trim_search.tcl, the mismatch bench's command).
#
#   make trim-test      tests/trim/run.tcl: synthetic Q values, no simulation
#
# The log goes to build/trim/trim-test.log.

TRIM_DIR   := build/trim
TRIM_TCLSH ?= tclsh

.PHONY: trim-test

trim-test: tests/trim/run.tcl scripts/trim_search.tcl scripts/meas.tcl
	@mkdir -p $(TRIM_DIR)
	$(TRIM_TCLSH) tests/trim/run.tcl > $(TRIM_DIR)/trim-test.log 2>&1; \
	  status=$$?; cat $(TRIM_DIR)/trim-test.log; exit $$status
