IVERILOG ?= iverilog
VVP ?= vvp
RTL_BUILD ?= build/rtl

SEQUENCER_SOURCES := rtl/sequencer.sv rtl/clock_gate.sv

.PHONY: sequencer-cosim sequencer-bench

sequencer-cosim: $(RTL_BUILD)/sequencer.vvp

# The co-simulation runs the flow's routed netlist beside the sequencer and records its activity
# for the power figure. That netlist comes from a flow run of its own in build/sequencer, because
# the flow bench empties build/flow while other benches run.
SEQUENCER_ROUTED := build/sequencer/results/sky130hd/sequencer/base
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: sequencer-netlist

sequencer-netlist: $(SEQUENCER_ROUTED)/6_final.v

$(SEQUENCER_ROUTED)/6_final.v: $(SEQUENCER_SOURCES) flow/config.mk flow/constraint.sdc flow/run.sh \
  flow/clock_gate.v flow/cts.tcl
	@mkdir -p build
	FLOW_BUILD=sequencer FLOW_THREADS=$(FLOW_THREADS) PYTHON=$(PYTHON) flow/run.sh > build/sequencer.log

$(RTL_BUILD)/sequencer_routed.v: $(SEQUENCER_ROUTED)/6_final.v
	@mkdir -p $(@D)
	{ echo '`timescale 1ns / 1ps'; sed 's/^module sequencer\b/module sequencer_routed/' $<; } > $@
	@grep -q '^module sequencer_routed\b' $@ || { echo "no sequencer module in $<" >&2; rm -f $@; exit 1; }

# d_cosim runs the first root module, so the wrapper must be the only one
# The flops of the cell models switch 1 ps after the clock, because at zero delay the latch of a
# clock gate races the flops that drive its enable.
$(RTL_BUILD)/sequencer.vvp: $(SEQUENCER_SOURCES) rtl/sequencer_cosim.sv $(RTL_BUILD)/sequencer_routed.v
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -DFUNCTIONAL '-DUNIT_DELAY=#0.001' -o $@ \
	  $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v $^

$(RTL_BUILD)/tb_sequencer.vvp: $(SEQUENCER_SOURCES) rtl/tb_sequencer.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_sequencer -o $@ $^

sequencer-bench: $(RTL_BUILD)/tb_sequencer.vvp
	$(VVP) -n $<

# bench around the row model and reset test
# Both are compiled on every run, because a fault run patches the sources in a copy whose times
# are not ordered. The target fails only when a simulation cannot finish, so that its figures
# reach the rows; make seq judges them.
SEQUENCER_MODEL := model/streak_row_model.sv

.PHONY: seq-bench

seq-bench: $(SEQUENCER_SOURCES) $(SEQUENCER_MODEL) rtl/tb_sequencer_model.sv rtl/tb_sequencer_reset.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_sequencer_model -o $(RTL_BUILD)/tb_sequencer_model.vvp \
	  $(SEQUENCER_SOURCES) $(SEQUENCER_MODEL) rtl/tb_sequencer_model.sv
	$(IVERILOG) -g2012 -Wall -s tb_sequencer_reset -o $(RTL_BUILD)/tb_sequencer_reset.vvp \
	  $(SEQUENCER_SOURCES) rtl/tb_sequencer_reset.sv
	$(VVP) -n $(RTL_BUILD)/tb_sequencer_model.vvp | tee $(RTL_BUILD)/tb_sequencer_model.log
	$(VVP) -n $(RTL_BUILD)/tb_sequencer_reset.vvp | tee $(RTL_BUILD)/tb_sequencer_reset.log
