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
