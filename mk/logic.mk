# ==============================================================================
# logic.mk                Trim logic bench, d_cosim build and cell netlist
# ==============================================================================

LOGIC_BUILD := build/logic

.PHONY: logic-test logic-build logic-cells logic-compare

# run.sh exits 0 with failed checks, which its figures carry, so the
# target reads them
logic-test:
	mkdir -p $(LOGIC_BUILD)
	bash tests/logic/run.sh > $(LOGIC_BUILD)/run.log; status=$$?; cat $(LOGIC_BUILD)/run.log; \
	[ $$status -eq 0 ] && grep -qx 'failures = 0' $(LOGIC_BUILD)/run.log \
	    && grep -qx 'unknown_outputs = 0' $(LOGIC_BUILD)/run.log

# ------------------------------------------------------------------------------
# Outputs against an earlier revision's RTL, cycle for cycle
# ------------------------------------------------------------------------------
REVISION ?= 27e8489
SEEDS    ?= 1 2 3 4 5 6 7 8
COMPARE  := $(LOGIC_BUILD)/compare

logic-compare:
	mkdir -p $(COMPARE)
	git show $(REVISION):rtl/kahlin_trim.sv \
	    | sed -e 's/^module kahlin_trim (/module kahlin_trim_previous (/' \
	          -e 's/kahlin_trim_clock_gate/kahlin_trim_previous_clock_gate/g' \
	    > $(COMPARE)/kahlin_trim_previous.sv
	iverilog -g2012 -s tb_compare -o $(COMPARE)/tb_compare.vvp \
	    rtl/kahlin_trim.sv $(COMPARE)/kahlin_trim_previous.sv tests/logic/tb_compare.sv
	status=0; for seed in $(SEEDS); do \
	    vvp -n $(COMPARE)/tb_compare.vvp +seed=$$seed | tee $(COMPARE)/seed_$$seed.log \
	        | grep -v finish; \
	    grep -qx 'differences = 0' $(COMPARE)/seed_$$seed.log || status=1; \
	done; exit $$status

logic-build: $(LOGIC_BUILD)/kahlin_trim_cosim.vvp

logic-cells: $(LOGIC_BUILD)/kahlin_trim_cells.spice

$(LOGIC_BUILD)/kahlin_trim_cosim.vvp: rtl/kahlin_trim.sv rtl/kahlin_trim_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s kahlin_trim_cosim -o $@ $^

# abc stalls on a long TMPDIR
$(LOGIC_BUILD)/kahlin_trim_cells.spice: rtl/kahlin_trim.sv scripts/synth_trim.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -c scripts/synth_trim.tcl
