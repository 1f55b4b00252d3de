# Input sweep of whole conversions, at tt unless SWEEP_CORNER names another corner, outside sign-off
# Steps of 0.1 VR over the range, and of 0.01 VR from 0.9 to 0.99 VR at both ends.
SWEEP_INPUTS := $(shell python3 -c "print(','.join(sorted({f'{x/100:.2f}' for x in [*range(-100, 101, 10), *range(90, 100), *range(-99, -89)]}, key=float)))")
SWEEP_JOBS ?= $(shell nproc)
SWEEP_CORNER ?= tt

.PHONY: sweep
sweep: all
	signoff sim $(CONFIG) convert --corner $(SWEEP_CORNER) --samples 0 --at vin_vr=$(SWEEP_INPUTS) -j $(SWEEP_JOBS) \
	    --out build/signoff/sweep-$(SWEEP_CORNER)
	@echo "sweep: values in build/signoff/sweep-$(SWEEP_CORNER)/spec/values.csv"
