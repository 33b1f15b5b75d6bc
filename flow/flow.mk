FLOW_THREADS ?= 2

.PHONY: flow seq

# the flow starts from a clean work area in build/flow on every call
flow:
	FLOW_THREADS=$(FLOW_THREADS) PYTHON=$(PYTHON) flow/run.sh

seq: sequencer-cosim seq-bench flow
