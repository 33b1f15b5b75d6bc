IVERILOG ?= iverilog
VVP ?= vvp
RTL_BUILD ?= build/rtl

SEQUENCER_SOURCES := rtl/sequencer.sv

.PHONY: sequencer-cosim sequencer-bench

sequencer-cosim: $(RTL_BUILD)/sequencer.vvp

# d_cosim runs the first root module, so the wrapper must be the only one
$(RTL_BUILD)/sequencer.vvp: $(SEQUENCER_SOURCES) rtl/sequencer_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -o $@ $^

$(RTL_BUILD)/tb_sequencer.vvp: $(SEQUENCER_SOURCES) rtl/tb_sequencer.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_sequencer -o $@ $^

sequencer-bench: $(RTL_BUILD)/tb_sequencer.vvp
	$(VVP) -n $<
