# ==============================================================================
# logic.mk                Trim logic tests, d_cosim build and cell netlist
# ==============================================================================

LOGIC_BUILD := build/logic

.PHONY: logic-test logic-build logic-cells

logic-test:
	bash tests/logic/run.sh

logic-build: $(LOGIC_BUILD)/kahlin_trim_cosim.vvp

logic-cells: $(LOGIC_BUILD)/kahlin_trim_cells.spice

$(LOGIC_BUILD)/kahlin_trim_cosim.vvp: rtl/kahlin_trim.sv rtl/kahlin_trim_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -s kahlin_trim_cosim -o $@ $^

# abc stalls on a long TMPDIR
$(LOGIC_BUILD)/kahlin_trim_cells.spice: rtl/kahlin_trim.sv scripts/synth_trim.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -c scripts/synth_trim.tcl
