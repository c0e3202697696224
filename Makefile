# ------------------------------------------------------------------------------
# Makefile: Kahlin builds, simulations and tests
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIG  := signoff/kahlin.toml
SIGNOFF ?= signoff

include mk/logic.mk

.PHONY: all sim test unit signoff sensitivity supply-codes bin-edges clean

all: logic-build logic-cells

# ------------------------------------------------------------------------------
# Whole circuit at typical
# ------------------------------------------------------------------------------
sim: logic-build
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) top --corner tt --out build/sim | tee build/sim.log
	@grep -hE '^(trim_code|errors|code_error_max_lsb|code_at_[0-9]+ps) = ' build/sim/spec/top/tt/post.log

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------
test: unit logic-test signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: logic-build logic-cells
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	$(SIGNOFF) run $(CONFIG)

# ------------------------------------------------------------------------------
# Design runs outside CI
# ------------------------------------------------------------------------------
sensitivity:
	$(SIGNOFF) sim benches/design_runs.toml sensitivity --corner tt,slow,fast --at temp=-40,125 --out build/sensitivity
	for run in build/sensitivity/spec/sensitivity/*/; do \
	    echo "$$run"; $(PYTHON) scripts/measure.py sensitivity "$$run" || exit 1; \
	done

supply-codes:
	$(SIGNOFF) sim benches/design_runs.toml supply_codes --corner tt --out build/supply_codes

build/cases/bin_edges.inc: tests/cases/bin_edges.csv scripts/bin_edges_stimulus.py
	$(PYTHON) scripts/bin_edges_stimulus.py $< $@

bin-edges: build/cases/bin_edges.inc
	$(SIGNOFF) sim benches/design_runs.toml bin_edges --corner tt --out build/bin_edges

clean:
	rm -rf build
