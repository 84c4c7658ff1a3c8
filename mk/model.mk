# Real-number model: full-range records at one corner, from that corner's block runs

MODEL_RUN := build/signoff/zaptrace.sim.model_range/spec/model_range/$(CORNER)
MODEL_PARAMS ?= $(MODEL_RUN)/params.json
MODEL_WORK := build/model/$(CORNER)

.PHONY: model-records model-params

# signoff sim empties its run folder first, so the parameters are always this commit's.
model-params:
	signoff sim $(CONFIG) model_range --corner $(CORNER)

model-records: $(if $(filter command line,$(origin MODEL_PARAMS)),,model-params)
	@test -s $(MODEL_PARAMS) || { echo "no model parameters in $(MODEL_PARAMS)"; exit 1; }
	$(PYTHON) -m zaptrace.model range --params $(MODEL_PARAMS) --workdir $(MODEL_WORK) \
	    --records doc/records \
	    --origin "make model-records CORNER=$(CORNER) on commit $$(git rev-parse --short HEAD)"
