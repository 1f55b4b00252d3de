# Real-number model of the converter, outside CI
MODEL_PARAMS ?= tests/cases/model_params_tt.txt

.PHONY: model model-linearity
model: setup
	python3 benches/model.py $(MODEL_PARAMS) --out build/model

model-linearity: setup
	python3 benches/model_linearity.py $(MODEL_PARAMS) --simulator verilator --out build/model_linearity
