MODEL_RUN ?= build/runs/model
SWEEP_RUN ?=

.PHONY: model-sweep model-seeds

# MODEL STUDIES
# Outside CI. model-seeds reads the block results that a model run left in
# MODEL_RUN, so that run must come first, for example
# signoff sim signoff/newsar.toml model --corner tt,ss,ff -j 2 --out build/runs/model
model-sweep:
	python3 -m newsar.model sweep $(if $(SWEEP_RUN),--run $(SWEEP_RUN))

model-seeds:
	python3 -m newsar.model seeds $(sort $(wildcard $(MODEL_RUN)/spec/model/*_sample_*))
