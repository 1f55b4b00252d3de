# Block benches at the crossings of the specified ranges, outside CI
.PHONY: crossings
crossings: all
	signoff run signoff/crossings/crossings.toml -j $(shell nproc) --out build/signoff/crossings
	@echo "crossings: table in build/signoff/crossings/spec/table.md"
