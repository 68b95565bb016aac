# known-answer test of scripts/layout_rules.py on the layouts of tests/cases/ (GDS in build/rules/)
.PHONY: rules-test
rules-test:
	@mkdir -p build/rules
	tclsh tests/rules/run.tcl > build/rules/rules-test.log 2>&1; \
	  status=$$?; cat build/rules/rules-test.log; exit $$status
