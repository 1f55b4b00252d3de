# Comparator offset over 30 mismatch seeds at the typical corner
.PHONY: comparator-offset
comparator-offset:
	signoff sim -j 2 $(CONFIG) comparator_offset --samples 30 --out build/signoff/comparator_offset
