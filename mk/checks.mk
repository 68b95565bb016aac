# checks.mk: the project checks (architecture, Verification: "Project checks beside them").
#   make checks   runs every chk_ bench of signoff/checks.toml at tt through `signoff sim`
#                 (two at a time; outputs in build/checks/), judges the figures against
#                 tests/checks/limits.tcl; fails on any FAIL (listed misses do not fail)
# Decks with fixture_top.inc need wake_seq's shared object: `cosim` builds it.
.PHONY: checks
checks: cosim
	tclsh tests/checks/run.tcl
