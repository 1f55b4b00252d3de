# Comparator offset over 30 mismatch seeds at the typical corner, outside CI
.PHONY: comparator-offset
comparator-offset: all
	signoff run signoff/offset/offset.toml -j $(shell nproc) --out build/signoff/comparator_offset
