# Drawn schematics
DRAWN := ota cmfb
XSCHEM := xschem --rcfile $(XSCHEMRC) -q -x --tcl 'set undo_type memory'
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# The device lists were retired at this commit, once each drawing matched its own list less the wire loads.
DEVICE_LISTS := 11f7df5

.PHONY: schematic-check schematic-images
schematic-check: $(addprefix build/schematic-check/,$(addsuffix .out,$(DRAWN)))
schematic-images: $(addprefix doc/img/,$(addsuffix _sch.png,$(DRAWN)))

# Match a drawing against its device list
# netgen sees the kit devices as black boxes here, so the sizes are compared by name as well.
build/schematic-check/%.out: cells/%.sch tools/mksch.py
	@mkdir -p $(@D)/drawn $(@D)/list $(HOME)/.xschem
	@echo "schematic-check: $* against cells/src/$*.cir of $(DEVICE_LISTS), wire loads dropped"
	git show $(DEVICE_LISTS):cells/src/$*.cir | grep -v '^Cwire' > $(@D)/list/$*.cir
	python3 tools/mksch.py $(@D)/list/$*.cir $(@D)/list/$*.sch
	$(XSCHEM) -n -s --tcl 'set lvs_netlist 1; set top_subckt 1' -o $(@D)/list $(@D)/list/$*.sch
	$(XSCHEM) -n -s --tcl 'set lvs_netlist 1; set top_subckt 1' -o $(@D)/drawn $<
	netgen -batch lvs "$(@D)/drawn/$*.spice $*" "$(@D)/list/$*.spice $*" $(NETGEN_SETUP) $(@D)/$*.tmp > $(@D)/$*.log
	@grep -q 'Netlists match uniquely' $(@D)/$*.tmp || { echo "schematic-check: $* does not match, see $(@D)/$*.tmp"; exit 1; }
	@for side in drawn list; do awk '/^X/ { line = $$1; for (i = 2; i <= NF; i++) if ($$i ~ /=/) line = line " " $$i; print line }' \
	    $(@D)/$$side/$*.spice | sort > $(@D)/$*.$$side.sizes; done
	@diff $(@D)/$*.drawn.sizes $(@D)/$*.list.sizes || { echo "schematic-check: $* device sizes differ"; exit 1; }
	@mv $(@D)/$*.tmp $@
	@echo "schematic-check: $* matches"

# Schematic pictures for the documents
doc/img/%_sch.png: cells/%.sch
	@mkdir -p build/img doc/img $(HOME)/.xschem
	$(XSCHEM) --tcl 'set dark_colorscheme 0' --svg --plotfile build/img/$*_sch.svg $<
	rsvg-convert -w 2400 -b white build/img/$*_sch.svg -o $@
