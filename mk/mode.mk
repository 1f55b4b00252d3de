# First conversion after a change from 125 kHz to 1 MHz, outside CI
.PHONY: convert-after-mode-change
convert-after-mode-change: setup all
	signoff run signoff/mode/mode_change.toml -j $(shell nproc)
