TRIM_DIR   := build/trim
TRIM_TCLSH ?= tclsh

.PHONY: trim-test

trim-test: tests/trim/run.tcl scripts/trim_search.tcl scripts/meas.tcl
	@mkdir -p $(TRIM_DIR)
	$(TRIM_TCLSH) tests/trim/run.tcl > $(TRIM_DIR)/trim-test.log 2>&1; \
	  status=$$?; cat $(TRIM_DIR)/trim-test.log; exit $$status
