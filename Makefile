# ------------------------------------------------------------------------------
# Makefile: Kahlin builds, simulations and tests
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/kahlin.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DESIGN  := benches/design_runs.toml
SIGNOFF ?= signoff

# crossings of the specification's process, supply, temperature and passives
CROSSINGS := cross_slow_high,cross_fast_low,cross_fast_rc_high,cross_slow_rc_low

include mk/logic.mk
include mk/layout.mk
include mk/flow.mk
include mk/histogram.mk

.PHONY: all sim test unit signoff line-points slope-points vc-sweep supply-codes bin-edges crossings
.PHONY: supply-mismatch trim-mismatch supply-ramp power-after-trim trim-logic array-wire clean

all: logic-build logic-cells

# ------------------------------------------------------------------------------
# Whole circuit at typical
# ------------------------------------------------------------------------------
sim: logic-build layout
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) top --corner tt --out build/sim | tee build/sim.log
	@grep -hE '^(trim_code|errors|code_error_max_lsb|code_at_[0-9]+ps) = ' build/sim/spec/top/tt/post.log

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------
# The logic testbenches run inside signoff as the logic bench.
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: logic-build logic-cells logic-routed layout
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Design runs outside CI
# ------------------------------------------------------------------------------
# line delay against the replica-referred offset at the nine points
line-points: layout
	$(SIGNOFF) sim $(DESIGN) line_points --corner tt,slow,fast --out build/line_points/own
	$(SIGNOFF) sim $(DESIGN) line_points --corner tt,slow,fast --at temp=-40,125 --at vdd=1.8 \
	    --out build/line_points/trim

# vc for a 2.0 ns line at 1.62, 1.8 and 1.98 V at the six trim points, with the
# slopes it asks for and the codes on the rails in force; SIM_FLAGS=--schematic
# runs it on the schematic array
slope-points: layout
	$(SIGNOFF) sim $(DESIGN) slope_points --corner tt,slow,fast --at temp=-40,125 --at vdd=1.8 \
	    -j 2 $(SIM_FLAGS) --out build/slope_points

# line delay against vc at tt, slow and fast, beside the rails in force
vc-sweep: layout
	$(SIGNOFF) sim $(DESIGN) vc_sweep --corner tt,slow,fast -j 3 --samples 0 --out build/vc_sweep

supply-codes:
	$(SIGNOFF) sim $(DESIGN) supply_codes --corner tt --out build/supply_codes

build/cases/bin_edges.inc: tests/cases/bin_edges.csv scripts/bin_edges_stimulus.py
	$(PYTHON) scripts/bin_edges_stimulus.py $< $@ build/cases/bin_edges_count.inc

bin-edges: build/cases/bin_edges.inc
	$(SIGNOFF) sim $(DESIGN) bin_edges --corner tt --out build/bin_edges

# each block's shortest bench once at every crossing
crossings: logic-build logic-cells layout
	$(SIGNOFF) sim $(DESIGN) front_end sampler dac_switch rail_op rail_slope amp_loop array \
	    --corner $(CROSSINGS) --out build/crossings

# the rail slopes are resistor ratios, so the supply shift is run over mismatch
supply-mismatch: logic-build logic-cells layout
	$(SIGNOFF) sim $(DESIGN) supply --corner tt --samples 5 --out build/supply_mismatch

# the replica's offset against the coverage margin at both ends of the codes
trim-mismatch: logic-build logic-cells layout
	$(SIGNOFF) sim $(DESIGN) trim --corner slow,fast --samples 10 --out build/trim_mismatch

# trim at 1.8 V, then convert after VDD ramps to either end of its range
supply-ramp: logic-build layout
	$(SIGNOFF) sim $(DESIGN) supply_ramp --corner tt,fast --at temp=-40,125 --at vdd=1.8 \
	    --at vramp=1.62,1.98 -j 2 --out build/supply_ramp

# the routed trim logic through a whole trim at transistor level, about an hour
power-after-trim: logic-routed
	$(SIGNOFF) sim $(DESIGN) power_logic_trim --corner tt --out build/power_logic_trim

# power-up trim after a supply ramp, then a cal_start trim, over an hour on six cores
trim-logic: logic-build layout
	$(SIGNOFF) sim $(DESIGN) trim_logic --corner tt,slow,fast --at temp=-40,125 --at vdd=1.8 \
	    -j 6 --samples 0 --out build/trim_logic

# wire capacitance on every cell output of the extracted row
array-wire: layout
	$(SIGNOFF) extract signoff/kahlin_array.toml unit_array
	$(PYTHON) scripts/array_wire.py build/extracted/unit_array.spice

clean:
	rm -rf build
