# Datasheet curves
TAIL_CONFIG := signoff/datasheet/tail.toml
RUN_NAME ?= the last signoff run of signoff/halis.toml

.PHONY: tail-sweep datasheet-plots

# Sweep the OTA tail current over the clock rate, outside CI
tail-sweep: setup all
	signoff run $(TAIL_CONFIG) -j $(shell nproc)

# Draw the curves from the converter's last sign-off run and the sweep
datasheet-plots: setup
	python3 tools/datasheet_plots.py --values build/signoff/halis/spec/values.csv --run-name "$(RUN_NAME)" \
	    --model-run build/signoff/halis/spec/model/tt --tail build/signoff/tail/spec/values.csv --out doc/img
