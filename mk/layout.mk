# Drawn core: GDS, schematics for LVS, and the committed picture

KLAYOUT ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CORE_GDS := build/gds/zt_core.gds
CORE_CELLS := cells/zt_core.spice cells/zt_clamp.spice cells/zt_selector.spice cells/zt_xfer.spice
CORE_SCHEMATICS := $(CORE_CELLS:cells/%=build/schematic/%)

.PHONY: layout layout-png

layout: $(CORE_GDS) $(CORE_SCHEMATICS)

# KLayout picks the format from the name, so the partial file also ends in .gds.
$(CORE_GDS): layout/zt_core.py
	mkdir -p $(dir $@)
	env KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/zt_core.py -rd out=build/gds/zt_core.part.gds \
	    > build/gds/zt_core.log 2>&1 || { cat build/gds/zt_core.log; rm -f build/gds/zt_core.part.gds; exit 1; }
	mv build/gds/zt_core.part.gds $@

build/schematic/%.spice: cells/%.spice zaptrace/unloaded.py
	$(PYTHON) -m zaptrace.unloaded --out build/schematic $<

layout-png: $(CORE_GDS) layout/zt_core_png.py
	env KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/zt_core_png.py -rd gds=$(CORE_GDS) -rd out=doc/zt_core.png
