MODEL_BUILD ?= build/model
MODEL_FIT ?= build/model/tt/params.txt
PARAMS ?=
OUT ?= $(MODEL_BUILD)/frame.txt
ARGS ?=

MODEL_VVP := $(MODEL_BUILD)/frame_tb.vvp
MODEL_RECORDS := $(MODEL_BUILD)/records
MODEL_RECORD_PARAMS = $(if $(PARAMS),$(PARAMS),$(MODEL_FIT))

.PHONY: model-frame model-record-params model-32-shots model-windows model-periods model-10mhz \
  model-missed model-records

$(MODEL_VVP): model/streak_row_model.sv model/frame_tb.sv $(SEQUENCER_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s frame_tb -o $@ $^

# without PARAMS the model keeps its nominal values
model-frame: $(MODEL_VVP)
	@if [ -n "$(PARAMS)" ] && [ ! -f "$(PARAMS)" ]; then \
	  echo "model-frame: parameter file $(PARAMS) not found" >&2; exit 1; fi
	@mkdir -p $(dir $(OUT))
	$(VVP) -n $(MODEL_VVP) $(if $(PARAMS),+params=$(PARAMS)) +out=$(OUT) $(ARGS)

# records on the fitted parameters at tt, or on PARAMS when given
model-record-params:
	@if [ ! -f "$(MODEL_RECORD_PARAMS)" ]; then \
	  echo "model records: parameter file $(MODEL_RECORD_PARAMS) not found; make model writes it, or give PARAMS=FILE" >&2; \
	  exit 1; fi

record_args.32-shots := +shots=32
record_args.windows-1 := +window=1
record_args.windows-2 := +window=2
record_args.windows-3 := +window=3
record_args.windows-4 := +window=4
record_args.periods-4 := +tref_ns=4
record_args.periods-8 := +tref_ns=8
record_args.periods-12 := +tref_ns=12
record_args.10mhz := +period=25
record_args.missed := +missed=8

RECORDS_32_SHOTS := $(MODEL_RECORDS)/32-shots.txt
RECORDS_WINDOWS := $(foreach taps,1 2 3 4,$(MODEL_RECORDS)/windows-$(taps).txt)
RECORDS_PERIODS := $(foreach tref,4 8 12,$(MODEL_RECORDS)/periods-$(tref).txt)
RECORDS_10MHZ := $(MODEL_RECORDS)/10mhz.txt
RECORDS_MISSED := $(MODEL_RECORDS)/missed.txt

# a failed run leaves no record behind
$(MODEL_RECORDS)/%.txt: $(MODEL_VVP) model-record-params
	@mkdir -p $(@D)
	@echo "model record $*: $(record_args.$*)"
	@$(VVP) -n $(MODEL_VVP) +params=$(MODEL_RECORD_PARAMS) +out=$@ $(record_args.$*) > $(MODEL_RECORDS)/$*.log 2>&1 || \
	  { cat $(MODEL_RECORDS)/$*.log; rm -f $@; exit 1; }

model-32-shots: $(RECORDS_32_SHOTS)
	@$(PYTHON) -m model.record_table $^

model-windows: $(RECORDS_WINDOWS)
	@$(PYTHON) -m model.record_table $^

model-periods: $(RECORDS_PERIODS)
	@$(PYTHON) -m model.record_table $^

model-10mhz: $(RECORDS_10MHZ)
	@$(PYTHON) -m model.record_table $^

model-missed: $(RECORDS_MISSED)
	@$(PYTHON) -m model.record_table $^

model-records: $(RECORDS_32_SHOTS) $(RECORDS_WINDOWS) $(RECORDS_PERIODS) $(RECORDS_10MHZ) $(RECORDS_MISSED)
	@echo "model records on $(MODEL_RECORD_PARAMS)" | tee $(MODEL_RECORDS)/summary.txt
	@$(PYTHON) -m model.record_table $^ | tee -a $(MODEL_RECORDS)/summary.txt
