# Offsets over 30 mismatch seeds at the typical corner, outside CI
# Two runs at once, because the machine's cores are shared with other work.
.PHONY: comparator-offset ota-offset
comparator-offset: all
	signoff run signoff/offset/offset.toml -j 2 --out build/signoff/comparator_offset

ota-offset: all
	signoff run signoff/offset/ota_offset.toml -j 2 --out build/signoff/ota_offset
	@echo "ota-offset: table in build/signoff/ota_offset/spec/table.md"
