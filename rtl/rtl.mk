RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
RTL_BUILD := build/rtl
RTL_IVERILOG := iverilog -g2012 -Wall -Wno-timescale

.PHONY: lint reset-test rtl-test

lint:
	@for tool in yosys verilator; do \
	    command -v $$tool >/dev/null 2>&1 || { echo "error: $$tool not found" >&2; exit 1; }; done
	mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/yosys.log -p "read_slang $(RTL_SOURCES); hierarchy -top cspll_ctrl; proc; check -assert"
	@grep -iq "warning:" $(RTL_BUILD)/yosys.log; test $$? -eq 1 || { echo "error: yosys warnings" >&2; exit 1; }
	verilator --lint-only -Wall --top-module cspll_ctrl $(RTL_SOURCES)

# the summary line is required, so a run that stops early fails
reset-test:
	@for tool in iverilog vvp; do \
	    command -v $$tool >/dev/null 2>&1 || { echo "error: $$tool not found" >&2; exit 1; }; done
	mkdir -p $(RTL_BUILD)
	$(RTL_IVERILOG) -o $(RTL_BUILD)/reset_tb.vvp -s reset_tb tests/rtl/reset_tb.sv $(RTL_SOURCES)
	vvp -n $(RTL_BUILD)/reset_tb.vvp > $(RTL_BUILD)/reset_test.log; status=$$?; \
	    cat $(RTL_BUILD)/reset_test.log; test $$status -eq 0
	@grep -qx "unknown_outputs = 0" $(RTL_BUILD)/reset_test.log || \
	    { echo "error: unknown outputs after reset, or no result" >&2; exit 1; }

rtl-test:
	@for tool in iverilog vvp; do \
	    command -v $$tool >/dev/null 2>&1 || { echo "error: $$tool not found" >&2; exit 1; }; done
	mkdir -p $(RTL_BUILD)
	for bench in ratio_tb ctrl_tb; do \
	    $(RTL_IVERILOG) -o $(RTL_BUILD)/$$bench.vvp -s $$bench tests/rtl/$$bench.sv $(RTL_SOURCES) || exit 1; \
	    vvp -n $(RTL_BUILD)/$$bench.vvp > $(RTL_BUILD)/$$bench.log; status=$$?; \
	    cat $(RTL_BUILD)/$$bench.log; test $$status -eq 0 || exit 1; \
	    grep -qx "failures = 0" $(RTL_BUILD)/$$bench.log || \
	        { echo "error: $$bench failed checks, or gave no result" >&2; exit 1; }; \
	done
