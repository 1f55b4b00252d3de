# Datasheet curves
TAIL_CONFIG := signoff/datasheet/tail.toml
RUN_NAME ?= the last signoff run of signoff/halis.toml

.PHONY: tail-sweep datasheet-plots

# Sweep the OTA tail current over the clock rate, outside CI
tail-sweep: setup all
	signoff run $(TAIL_CONFIG) -j $(shell nproc)

# Draw the curves from the converter's last sign-off run, the sweep and a code-density run of the model
# The code density takes the block parameters of that sign-off run at tt.
datasheet-plots: setup
	python3 benches/model_linearity.py build/signoff/halis/spec/model/tt/block_params.txt --simulator verilator \
	    --out build/datasheet_linearity
	python3 tools/datasheet_plots.py --values build/signoff/halis/spec/values.csv --run-name "$(RUN_NAME)" \
	    --model-run build/signoff/halis/spec/model/tt --tail build/signoff/tail/spec/values.csv \
	    --linearity build/datasheet_linearity/linearity.txt --out doc/img
