# Block benches at the crossings of the specified ranges, outside CI
# Two runs at once, because the machine's cores are shared with other work.
.PHONY: crossings
crossings: all
	signoff run signoff/crossings/crossings.toml -j 2 --out build/signoff/crossings
	@echo "crossings: table in build/signoff/crossings/spec/table.md"
