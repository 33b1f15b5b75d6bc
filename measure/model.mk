MODEL_CORNER ?= tt
MODEL_RUN := build/model/run-$(MODEL_CORNER)

.PHONY: model

# the parameter file is generated from the block runs of the model bench, never committed
model: deps layout sequencer-cosim
	@mkdir -p build/model/$(MODEL_CORNER)
	@rm -rf $(MODEL_RUN)
	@signoff sim corners/model.toml model_fit --corner $(MODEL_CORNER) --samples 0 -j 1 --out $(MODEL_RUN) \
	  > build/model/$(MODEL_CORNER).log 2>&1; status=$$?; cat build/model/$(MODEL_CORNER).log; exit $$status
	cp $(MODEL_RUN)/spec/model_fit/$(MODEL_CORNER)/params.txt build/model/$(MODEL_CORNER)/params.txt
