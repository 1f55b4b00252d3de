# Drawn layouts
LAYOUTS := ota cmfb intcap
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYER_PROPS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

.PHONY: layout extracted layout-images images
all: layout
layout: $(addprefix build/gds/,$(addsuffix .gds,$(LAYOUTS)))
extracted: $(addprefix build/ext/,$(addsuffix .spice,$(LAYOUTS)))
layout-images: $(addprefix doc/img/,$(addsuffix _layout.png,$(LAYOUTS)))
images: schematic-images layout-images

# GDS from each cell's Magic script
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1
	@grep -q "wrote build/gds/$*.gds" build/gds/$*.log || { echo "magic wrote no GDS for $*, see build/gds/$*.log"; exit 1; }

# Device netlist of each drawn layout (devices only, no wiring), which the device-kind test reads
build/ext/%.spice: build/gds/%.gds
	@rm -rf build/ext/$* && mkdir -p build/ext/$*
	cd build/ext/$* && printf '%s\n' 'gds read ../../gds/$*.gds' 'load $*' 'extract all' 'ext2spice lvs' \
	    'ext2spice -o ../$*.spice' 'quit -noprompt' | magic -dnull -noconsole -rcfile $(MAGICRC) > ../$*.log 2>&1
	@test -s $@ || { echo "magic wrote no device netlist for $*, see build/ext/$*.log"; exit 1; }

# Layout pictures for the documents
doc/img/%_layout.png: build/gds/%.gds tools/gdsimage.py
	@mkdir -p doc/img
	klayout -zz -r tools/gdsimage.py -rd gds=$< -rd png=$@ -rd lyp=$(LAYER_PROPS)
