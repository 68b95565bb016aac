# review.mk: the design review's runs (docs/review.md, design-review.md R1 to R13).
#   make review        runs each rev_ bench of signoff/review.toml with `signoff sim` at its
#                      corner (two at a time) and tests/vce_pairs.tcl, then judges every
#                      figure (tests/review/run.tcl); fails unless "N passed, 0 failed".
#                      Logs: build/review/BENCH.CORNER.log
#   make review-judge  judges the logs of the last `make review` without running anything
#   make vce-pairs     bench/vce.sp's npn13G2 (collector, emitter) pairs against spice/*.sp

# this file must not change the top Makefile's default goal
REVIEW_SAVED_GOAL := $(.DEFAULT_GOAL)
REVIEW_TCLSH ?= tclsh

.PHONY: review review-judge vce-pairs
review:
	$(REVIEW_TCLSH) tests/review/run.tcl

review-judge:
	$(REVIEW_TCLSH) tests/review/run.tcl -judge

vce-pairs:
	$(REVIEW_TCLSH) tests/vce_pairs.tcl

.DEFAULT_GOAL := $(REVIEW_SAVED_GOAL)
