# Drawn layouts
LAYOUTS := ota cmfb intcap
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYER_PROPS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

.PHONY: layout layout-images images
all: layout
layout: $(addprefix build/gds/,$(addsuffix .gds,$(LAYOUTS)))
layout-images: $(addprefix doc/img/,$(addsuffix _layout.png,$(LAYOUTS)))
images: schematic-images layout-images

# GDS from each cell's Magic script
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1
	@grep -q "wrote build/gds/$*.gds" build/gds/$*.log || { echo "magic wrote no GDS for $*, see build/gds/$*.log"; exit 1; }

# Layout pictures for the documents
doc/img/%_layout.png: build/gds/%.gds tools/gdsimage.py
	@mkdir -p doc/img
	klayout -zz -r tools/gdsimage.py -rd gds=$< -rd png=$@ -rd lyp=$(LAYER_PROPS)
