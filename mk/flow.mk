# ---------------------------------------------------------------------------
# flow.mk   Place and route of the wake sequencer
# ---------------------------------------------------------------------------

.PHONY: flow

# Runs the stock OpenROAD flow into build/flow and prints its figures.
flow:
	sh scripts/flow_bench.sh
