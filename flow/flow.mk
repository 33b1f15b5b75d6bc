FLOW_THREADS ?= 2

.PHONY: flow seq

# the flow starts from a clean work area in build/flow on every call
flow:
	FLOW_THREADS=$(FLOW_THREADS) PYTHON=$(PYTHON) flow/run.sh

seq: sequencer-cosim seq-bench flow
	@status=0; \
	  grep -qx 'failures = 0' $(RTL_BUILD)/tb_sequencer_model.log || { echo "seq: failed checks around the model" >&2; status=1; }; \
	  grep -qx 'reset_unknowns = 0' $(RTL_BUILD)/tb_sequencer_reset.log || { echo "seq: unknown outputs after reset" >&2; status=1; }; \
	  grep -qx 'violations = 0' build/flow/figures.txt || { echo "seq: routing or antenna violations" >&2; status=1; }; \
	  ! grep -qE '^(setup|hold)_slack_ns = -' build/flow/figures.txt || { echo "seq: negative slack" >&2; status=1; }; \
	  exit $$status
