# Drawn core

LAYOUT := build/layout
MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-picture

layout: $(LAYOUT)/wg_core.gds

# Generate the devices, place and wire them, and write the GDS
$(LAYOUT)/wg_core.gds: layout/wg_core.tcl
	rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	cd $(LAYOUT) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/wg_core.tcl > wg_core.log 2>&1; \
		grep "^wg_core:" wg_core.log; \
		test -s wg_core.gds || { tail -20 wg_core.log; exit 1; }

# Picture of the drawn core for the documentation
layout-picture: $(LAYOUT)/wg_core.gds
	$(KLAYOUT) -zz -r layout/plot.py -rd gds=$< -rd png=doc/layout.png
