# Real-number model of the converter, outside CI
MODEL_PARAMS ?= tests/cases/model_params_tt.txt

.PHONY: model model-linearity
model: setup
	python3 benches/model.py $(MODEL_PARAMS) --out build/model

model-linearity: setup
	python3 benches/model_linearity.py $(MODEL_PARAMS) --simulator verilator --out build/model_linearity

# Model against transistors at the residue bench's five inputs, outside CI
RESIDUE_INPUTS := -0.3781,-0.1406,0.0312,0.2656,0.5031

.PHONY: agree-residue
agree-residue: setup all
	signoff sim $(CONFIG) agree --corner tt --samples 0 --at vin_vr=$(RESIDUE_INPUTS) --out build/signoff/agree-residue
