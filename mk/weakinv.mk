# known-answer test of bench/weakinv.tcl: gm/Id on EKV sweeps, the netlist flattening
.PHONY: weakinv-test
weakinv-test:
	@mkdir -p build/weakinv
	tclsh tests/weakinv/run.tcl > build/weakinv/weakinv-test.log 2>&1; \
	  status=$$?; cat build/weakinv/weakinv-test.log; exit $$status
