# Smira behavioural loop targets

MODEL_BUILD := build/model
PYTHON ?= python3
OPENVAF ?= openvaf

.PHONY: model model-lock

model: $(MODEL_BUILD)/vco.osdi

$(MODEL_BUILD)/vco.osdi: model/vco.va
	@mkdir -p $(MODEL_BUILD)
	$(OPENVAF) $< -o $@

# Run both ratios before failing, so that one report shows them together.
model-lock: env $(MODEL_BUILD)/vco.osdi
	@status=0; \
	for ndiv in 20 24; do \
		$(PYTHON) model/run_model.py --ndiv $$ndiv --dir $(MODEL_BUILD)/n$$ndiv || status=1; \
	done; \
	exit $$status
