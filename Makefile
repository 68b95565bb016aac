SHELL := /bin/bash
.DEFAULT_GOAL := help
SIGNOFF ?= signoff
CONFIG  := signoff/minilog_biquad.toml

include mk/*.mk

.PHONY: help setup ac cosim test vce-pairs signoff-run wake-rtl-figures pending

# suites of `make test`: known-answer tests, wake_seq in Icarus and in d_cosim, the sign-off
TEST_SUITES := meas-test weakinv-test rules-test trim-test vce-pairs wake-sim wake-cosim-test signoff-run

help:
	@echo "make ac    AC response at tt (band-pass f0 and Q)"
	@echo "make test  known-answer tests, wake_seq's tests, the sign-off"
	@echo "make layout, layout-pex, layout-png  the drawn core, its netlist, its picture"

setup:
	bash scripts/setup.sh

cosim: setup
	$(MAKE) --no-print-directory wake-cosim

ac: setup layout-pex
	$(SIGNOFF) sim $(CONFIG) ac --corner tt

test: cosim layout-pex
	tclsh tests/run_all.tcl $(TEST_SUITES)

vce-pairs:
	tclsh tests/vce_pairs.tcl

# The whole sign-off: the drawn core alone (DRC, LVS, PEX, its unit count, its fault), then
# every row at every corner on the extracted core, the 30 mismatch samples. Each last line is
# the verdict; only SIGNOFF PASS is signed off, SIGNOFF OPEN means every failure is listed in
# signoff/pending (exit 0), anything else fails.
signoff-run: cosim layout-pex
	$(SIGNOFF) run signoff/biquad_core.toml | tee build/biquad_core-run.log
	tail -n 1 build/biquad_core-run.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	$(SIGNOFF) run $(CONFIG) -j $$(nproc) | tee build/signoff-run.log
	tail -n 1 build/signoff-run.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# figures of the Icarus test for the command bench wake_rtl
wake-rtl-figures:
	@$(MAKE) -s --no-print-directory wake-sim > build/wake/wake_rtl_figures.log 2>&1; \
	line=$$(tail -n 1 build/wake/wake_rtl_figures.log); \
	echo "$$line" | grep -Eq '^[0-9]+ passed, [0-9]+ failed$$' || { cat build/wake/wake_rtl_figures.log; exit 1; }; \
	echo "$$line" | awk '{print "passed_cases = " $$1; print "failed_cases = " $$3}'

pending:
	@cat signoff/pending
