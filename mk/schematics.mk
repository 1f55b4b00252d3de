# Drawn schematics
DRAWN := ota cmfb intcap comparator scbm clockgen sardac

# Drawings changed since their list was retired, which the check therefore leaves out
CHANGED_SINCE_LIST := comparator ota

# Cells without a layout, whose drawings keep their wire loads
WIRE_LOADS := scbm clockgen sardac

XSCHEM := xschem --rcfile $(XSCHEMRC) -q -x
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# The device lists were retired at this commit, once each drawing matched its own list less the wire loads.
DEVICE_LISTS := 11f7df5

# Lists retired later are read from the last commit that still holds them.
# Until the removal of a list is committed, that commit is HEAD.
last_list = $(or $(addsuffix ~1,$(shell git log -1 --format=%h --diff-filter=D -- cells/src/$(1).cir)),HEAD)
DEVICE_LISTS_intcap = $(call last_list,intcap)
DEVICE_LISTS_scbm = $(call last_list,scbm)
DEVICE_LISTS_clockgen = $(call last_list,clockgen)
DEVICE_LISTS_sardac = $(call last_list,sardac)

# Drawings in their own subcircuits, whose device names differ from the list
HIERARCHICAL := intcap sardac

# Each 200 fF capacitor of intcap is drawn as four 50 fF units of its common-centroid array.
SPLIT_intcap = sed -E 's/^(XC[0-9A-Z]+) (\S+) (\S+) cap_mim_m3_1 W=10 L=10(.*)$$/\11 \2 \3 cap_mim_m3_1 W=4.925 L=4.925\4\n\12 \2 \3 cap_mim_m3_1 W=4.925 L=4.925\4\n\13 \2 \3 cap_mim_m3_1 W=4.925 L=4.925\4\n\14 \2 \3 cap_mim_m3_1 W=4.925 L=4.925\4/'

# A list names the kit devices by their short names and leaves nf=1 out.
KIT_NAMES := sed -E 's/ (nfet_01v8|pfet_01v8|cap_mim_m3_1|res_high_po) / sky130_fd_pr__\1 /; / sky130_fd_pr__[np]fet_01v8 /{/ nf=/!s/$$/ nf=1/}'

comma := ,

# Device sizes, one line per device and size
SIZES := awk '/^[XC]/ { for (i = 2; i <= NF; i++) if ($$i ~ /^(W|L|nf)=/) print $$1, $$i; if ($$1 ~ /^C/) print $$1, $$4 }'

.PHONY: schematic-check schematic-images
schematic-check: $(addprefix build/schematic-check/,$(addsuffix .out,$(filter-out $(CHANGED_SINCE_LIST),$(DRAWN))))
schematic-images: $(addprefix doc/img/,$(addsuffix _sch.png,$(DRAWN)))

build/netlist/intcap.spice doc/img/intcap_sch.png build/schematic-check/intcap.out: \
    $(wildcard cells/intcap_*.sch cells/intcap_*.sym)
build/netlist/sardac.spice doc/img/sardac_sch.png build/schematic-check/sardac.out: \
    $(wildcard cells/sardac_*.sch cells/sardac_*.sym)

# Match a drawing against its device list
# A list still in the work tree is taken from there, otherwise from the commit that retired it.
# netgen reads the list as it stands, with the kit's full device names, and reports a size mismatch as a property error.
# Flat drawings keep their list's device names, so their sizes are compared by name as well.
build/schematic-check/%.out: cells/%.sch
	@mkdir -p $(@D)/drawn $(@D)/list $(HOME)/.xschem
	@if [ -f cells/src/$*.cir ]; then cat cells/src/$*.cir; \
	    else git show $(or $(DEVICE_LISTS_$*),$(DEVICE_LISTS)):cells/src/$*.cir; fi \
	    | sed -E 's/ *;.*$$//' | $(if $(filter $*,$(WIRE_LOADS)),cat,grep -v '^Cwire') \
	    | $(or $(SPLIT_$*),cat) | $(KIT_NAMES) > $(@D)/list/$*.spice
	@echo "schematic-check: $* against its device list$(if $(filter $*,$(WIRE_LOADS)),,$(comma) wire loads dropped)"
	$(XSCHEM) -n -s --tcl '$(XSCHEM_SETUP); set lvs_netlist 1; set top_subckt 1' -o $(@D)/drawn $<
	netgen -batch lvs "$(@D)/drawn/$*.spice $*" "$(@D)/list/$*.spice $*" $(NETGEN_SETUP) $(@D)/$*.tmp > $(@D)/$*.log
	@grep -qx 'Netlists match uniquely.' $(@D)/$*.tmp || { echo "schematic-check: $* does not match, see $(@D)/$*.tmp"; exit 1; }
	@if [ -z "$(filter $*,$(HIERARCHICAL))" ]; then \
	    for side in drawn list; do $(SIZES) $(@D)/$$side/$*.spice | sort > $(@D)/$*.$$side.sizes; done; \
	    diff $(@D)/$*.drawn.sizes $(@D)/$*.list.sizes || { echo "schematic-check: $* device sizes differ"; exit 1; }; fi
	@mv $(@D)/$*.tmp $@
	@echo "schematic-check: $* matches"

# Schematic pictures for the documents
doc/img/%_sch.png: cells/%.sch
	@mkdir -p build/img doc/img $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_SETUP); set dark_colorscheme 0' --svg --plotfile build/img/$*_sch.svg $<
	rsvg-convert -w 2400 -b white build/img/$*_sch.svg -o $@
