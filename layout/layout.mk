# LAYOUT
MAGIC ?= magic
PYTHON_EXE ?= python3
LAYOUT_BUILD := build/layout
LAYOUT_GDS := $(LAYOUT_BUILD)/farna_core.gds
LAYOUT_NETLIST := $(LAYOUT_BUILD)/farna_core.spice
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PNG := doc/farna_core_layout.png

.PHONY: layout layout-png

layout: $(LAYOUT_GDS) $(LAYOUT_NETLIST)

# Magic writes the .mag cells and the GDS side by side in build/layout
$(LAYOUT_GDS): layout/farna_core.tcl
	@mkdir -p $(LAYOUT_BUILD)
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > $(LAYOUT_BUILD)/farna_core.log 2>&1
	@test -s $@ || { tail -5 $(LAYOUT_BUILD)/farna_core.log; exit 1; }

# the netlist that the benches simulate, from Magic's extraction
$(LAYOUT_NETLIST): $(LAYOUT_GDS) layout/extract.tcl layout/merge_fingers.tcl
	@rm -f $@ $(LAYOUT_BUILD)/farna_core_fingers.spice
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl < /dev/null > $(LAYOUT_BUILD)/extract.log 2>&1
	@test -s $(LAYOUT_BUILD)/farna_core_fingers.spice || { tail -5 $(LAYOUT_BUILD)/extract.log; exit 1; }
	tclsh layout/merge_fingers.tcl $(LAYOUT_BUILD)/farna_core_fingers.spice $@

layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) -c 'import sys, klayout.lay as lay; view = lay.LayoutView(); view.load_layout(sys.argv[1], True); view.load_layer_props(sys.argv[2]); view.max_hier(); view.zoom_fit(); view.save_image(sys.argv[3], 1800, 560)' \
		$(LAYOUT_GDS) $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $(LAYOUT_PNG)
