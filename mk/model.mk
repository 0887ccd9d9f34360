# Model records made outside CI, each written to runs/

MODEL_CORNERS := tt ss ss_cold ff
MODEL_RUNS := $(RECORDS)/model

MISMATCH_CORNERS := ss,ss_cold
MISMATCH_SAMPLES := 20

.PHONY: model-runs model-spectrum model-yield model-records model-sigmas core-mismatch

# Untrimmed gain and output offset of every mismatch sample of the untrim bench
core-mismatch: setup build
	rm -rf $(RECORDS)/untrim
	$(SIGNOFF) sim $(CONFIG) untrim --corner $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) \
		-j $(JOBS) --out $(RECORDS)/untrim || echo "untrim bench failed"
	PYTHONPATH=python $(PYTHON) -m wgain.records untrim $(RECORDS)/untrim \
		"Untrimmed gain and output offset over mismatch" runs/core_mismatch.md

# Sigmas of the model's mismatch draws from the records, written beside the model
model-sigmas: setup
	PYTHONPATH=python $(PYTHON) -m wgain.sigmas

# Model bench at every corner, whose saved parameters the records read
# A corner whose bench fails leaves no parameters, and its record row says so.
model-runs: setup build
	mkdir -p $(MODEL_RUNS)
	for corner in $(MODEL_CORNERS); do \
		rm -rf $(MODEL_RUNS)/$$corner; \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corner --out $(MODEL_RUNS)/$$corner \
			> $(MODEL_RUNS)/$$corner.log 2>&1 || echo "model bench failed at $$corner"; \
	done

# Interleaved spectrum of 1024 points with memory and noise, at every corner
model-spectrum: model-runs
	PYTHONPATH=python $(PYTHON) -m wgain.model_bench spectrum runs/model_spectrum.md \
		$(foreach corner,$(MODEL_CORNERS),$(MODEL_RUNS)/$(corner)/spec/model/$(corner))

# Calibration yield over 1000 fixed-seed mismatch draws, at every corner
model-yield: model-runs model-sigmas
	PYTHONPATH=python $(PYTHON) -m wgain.model_bench yield runs/model_yield.md \
		$(foreach corner,$(MODEL_CORNERS),$(MODEL_RUNS)/$(corner)/spec/model/$(corner))

model-records: model-spectrum model-yield
