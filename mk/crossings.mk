# Block benches at the crossings of the specified ranges, outside CI
# Two runs at once, because the machine's cores are shared with other work.
.PHONY: crossings
crossings: all
	signoff run signoff/crossings/crossings.toml -j 2 --out build/signoff/crossings
	signoff run signoff/crossings/crossings_drawn.toml -j 2 --out build/signoff/crossings_drawn
	@echo "crossings: tables in build/signoff/crossings/spec/table.md and build/signoff/crossings_drawn/spec/table.md"
