# Encoder through the stock OpenROAD flow (ihp-sg13g2), with its timing and violations

FLOW_CORES ?= 2

.PHONY: flow
flow:
	NUM_CORES=$(FLOW_CORES) PYTHON=$(PYTHON) flow/run.sh build/flow
