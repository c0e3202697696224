# ==============================================================================
# flow.mk                 Trim logic through the kit's OpenROAD flow
# ==============================================================================

FLOW_BUILD := build/flow
KIT_SPICE  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: flow logic-routed

flow:
	SIGNOFF_DIR=$(FLOW_BUILD) bash scripts/flow/run_flow.sh

# ------------------------------------------------------------------------------
# Routed netlist as SPICE of kit cells, for the power bench
# ------------------------------------------------------------------------------
logic-routed: $(LOGIC_BUILD)/kahlin_trim_routed.spice

$(FLOW_BUILD)/kahlin_trim.v $(FLOW_BUILD)/kahlin_trim.spef &: rtl/kahlin_trim.sv $(wildcard scripts/flow/*.mk scripts/flow/*.sdc scripts/flow/*.tcl scripts/flow/*.sh)
	SIGNOFF_DIR=$(FLOW_BUILD) bash scripts/flow/run_flow.sh

$(LOGIC_BUILD)/kahlin_trim_routed.spice: $(FLOW_BUILD)/kahlin_trim.v $(FLOW_BUILD)/kahlin_trim.spef scripts/flow/routed_spice.py
	mkdir -p $(@D)
	$(PYTHON) scripts/flow/routed_spice.py $(FLOW_BUILD)/kahlin_trim.v $(FLOW_BUILD)/kahlin_trim.spef $(KIT_SPICE) $@
