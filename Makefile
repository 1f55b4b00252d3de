# HALIS build
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := scbm clockgen ota cmfb intcap comparator sardac
SCH := $(addprefix cells/,$(addsuffix .sch,$(CELLS)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
RTL := rtl/halis_ctrl.sv rtl/halis_clock_gate.sv rtl/halis_cosim.sv
CONFIG := signoff/halis.toml

# xschem takes only the last --tcl option, so every call starts its own with this setup.
# The cells folder holds the symbols of the drawn cells' own subcircuits.
XSCHEM_SETUP := set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells

.PHONY: all setup netlists schematics logic test signoff convert clean
all: netlists logic

# Schematics and netlists
schematics: $(SCH)
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl '$(XSCHEM_SETUP)' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	# Drop xschem's path comments, which name the machine's folders
	@sed -i '/^\*\* s[cy][hm]_path: /d' $@

# Controller for co-simulation
logic: build/logic/halis_cosim.so

build/logic/halis_cosim.so: $(RTL) tools/vlbuild.sh
	bash tools/vlbuild.sh build/logic $(RTL)

# Python packages of the measurement scripts
setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Benches and tests
convert: setup all
	signoff sim $(CONFIG) convert --corner tt --samples 0 --at vin_vr=0.3

signoff: setup all flow
	signoff run $(CONFIG)

test: setup netlists extracted
	python3 -m pytest -q tests

clean:
	rm -rf build

-include mk/*.mk
