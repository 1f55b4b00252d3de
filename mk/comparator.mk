# Comparator drawing, its check and its picture
CMP_XSCHEM := xschem --rcfile $(XSCHEMRC) -q -x --tcl 'set undo_type memory'
CMP_NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
CMP_CHECK := build/comparator-check

# The drawing replaced the device list cells/src/comparator.cir. Once that file is gone, give the commit that
# last holds it, for example make comparator-check COMPARATOR_LIST_REV=abc1234.
COMPARATOR_LIST_REV ?=

.PHONY: comparator-check comparator-image
comparator-check: $(CMP_CHECK)/match.out
comparator-image: doc/img/comparator_sch.png

# Match the drawing against the device list
# netgen sees the kit devices as black boxes here, so the sizes are compared by name as well.
$(CMP_CHECK)/match.out: cells/comparator.sch tools/mksch.py
	@mkdir -p $(@D)/drawn $(@D)/list $(HOME)/.xschem
	@echo "comparator-check: drawing against the device list $(if $(COMPARATOR_LIST_REV),of $(COMPARATOR_LIST_REV),in the work tree)"
	$(if $(COMPARATOR_LIST_REV),git show $(COMPARATOR_LIST_REV):cells/src/comparator.cir,cat cells/src/comparator.cir) > $(@D)/list/comparator.cir
	python3 tools/mksch.py $(@D)/list/comparator.cir $(@D)/list/comparator.sch
	$(CMP_XSCHEM) -n -s --tcl 'set lvs_netlist 1; set top_subckt 1' -o $(@D)/list $(@D)/list/comparator.sch
	$(CMP_XSCHEM) -n -s --tcl 'set lvs_netlist 1; set top_subckt 1' -o $(@D)/drawn $<
	netgen -batch lvs "$(@D)/drawn/comparator.spice comparator" "$(@D)/list/comparator.spice comparator" \
	    $(CMP_NETGEN_SETUP) $(@D)/match.tmp > $(@D)/netgen.log
	@grep -q 'Netlists match uniquely' $(@D)/match.tmp || { echo "comparator-check: no match, see $(@D)/match.tmp"; exit 1; }
	@for side in drawn list; do awk '/^[XC]/ { line = $$1; for (i = 2; i <= NF; i++) if ($$i ~ /=/ || $$i ~ /^[0-9.]+f$$/) line = line " " $$i; print line }' \
	    $(@D)/$$side/comparator.spice | sort > $(@D)/$$side.sizes; done
	@diff $(@D)/drawn.sizes $(@D)/list.sizes || { echo "comparator-check: device sizes differ"; exit 1; }
	@mv $(@D)/match.tmp $@
	@echo "comparator-check: the drawing matches the device list, $$(wc -l < $(@D)/list.sizes) devices"

# Picture for the documents
doc/img/comparator_sch.png: cells/comparator.sch tools/svgcrop.py
	@mkdir -p build/img doc/img $(HOME)/.xschem
	$(CMP_XSCHEM) --tcl 'set dark_colorscheme 0' --svg --plotfile build/img/comparator_sch.svg $<
	python3 tools/svgcrop.py build/img/comparator_sch.svg build/img/comparator_sch_cropped.svg
	rsvg-convert -w 2000 -b white build/img/comparator_sch_cropped.svg -o $@
