MEAS_DIR     := build/meas
MEAS_TCLSH   ?= tclsh
MEAS_NGSPICE ?= ngspice
MEAS_DECKS   := $(wildcard tests/cases/meas/*.sp)
MEAS_DATA    := $(patsubst tests/cases/meas/%.sp,$(MEAS_DIR)/%.txt,$(MEAS_DECKS))

.PHONY: meas-test

meas-test: $(MEAS_DATA) tests/meas/run.tcl scripts/meas.tcl scripts/measure.tcl
	$(MEAS_TCLSH) tests/meas/run.tcl $(MEAS_DIR) > $(MEAS_DIR)/meas-test.log 2>&1; \
	  status=$$?; cat $(MEAS_DIR)/meas-test.log; exit $$status

# a deck writes <deck>.txt into build/meas; one that fails or writes nothing stops the build
$(MEAS_DIR)/%.txt: tests/cases/meas/%.sp
	@mkdir -p $(MEAS_DIR)
	rm -f $@
	cd $(MEAS_DIR) && $(MEAS_NGSPICE) -b $(abspath $<) > $*.log 2>&1 \
	  || { cat $*.log; exit 1; }
	@test -s $@ || { echo "$<: ngspice wrote no $@" >&2; cat $(MEAS_DIR)/$*.log; exit 1; }
