# Schematic netlist and views for sky130

PDK_ROOT ?= /opt/pdk
XSCHEM ?= xschem
SKY130_XSCHEM_KIT := $(PDK_ROOT)/sky130A/libs.tech/xschem
SKY130_SCHEMATICS := design/sky130
SKY130_NETLIST := build/sky130/csa_shaper.spice

# The kit's xschemrc resets XSCHEM_LIBRARY_PATH, so the cell folder is put in front
# of it afterwards with --tcl rather than through the environment.
SKY130_XSCHEM_TCL := set undo_type memory; set top_is_subckt 1; \
	set XSCHEM_LIBRARY_PATH $(abspath $(SKY130_SCHEMATICS)):$(SKY130_XSCHEM_KIT):$$XSCHEM_LIBRARY_PATH

.PHONY: netlist-sky130
netlist-sky130: $(SKY130_NETLIST)

# xschem exits with 0 when it cannot write the netlist, and it still writes one when a
# symbol is missing, so the recipe checks the file itself.
$(SKY130_NETLIST): $(wildcard $(SKY130_SCHEMATICS)/*.sch $(SKY130_SCHEMATICS)/*.sym)
	@mkdir -p $(HOME)/.xschem $(@D)
	@rm -f $@
	$(XSCHEM) --rcfile $(SKY130_XSCHEM_KIT)/xschemrc --tcl '$(SKY130_XSCHEM_TCL)' \
		-n -s -q -x -o $(abspath $(@D)) -N $(@F) $(SKY130_SCHEMATICS)/csa_shaper.sch \
		|| { rm -f $@; exit 1; }
	@if ! grep -q '^\.subckt csa_shaper ' $@ 2>/dev/null || grep -q 'IS MISSING' $@; then \
		echo "netlist-sky130: xschem did not write a complete $@" >&2; rm -f $@; exit 1; fi
	@echo "netlist-sky130: wrote $@"

# Views of the sheets for the documents
SKY130_VIEWS_DIR ?= doc/views/sky130
SKY130_VIEWS := $(patsubst $(SKY130_SCHEMATICS)/%.sch,$(SKY130_VIEWS_DIR)/%.svg,\
	$(wildcard $(SKY130_SCHEMATICS)/*.sch))

.PHONY: views-sky130
views-sky130: $(SKY130_VIEWS)

$(SKY130_VIEWS_DIR)/%.svg: $(SKY130_SCHEMATICS)/%.sch $(SKY130_SCHEMATICS)/views.tcl \
		$(wildcard $(SKY130_SCHEMATICS)/*.sym)
	@mkdir -p $(HOME)/.xschem $(@D)
	@rm -f $@
	$(XSCHEM) --rcfile $(SKY130_XSCHEM_KIT)/xschemrc \
		--tcl '$(SKY130_XSCHEM_TCL); set dark_colorscheme 0; set view_file $(abspath $@); set view_source $<' \
		-q -x --command 'source $(abspath $(SKY130_SCHEMATICS)/views.tcl)' $< < /dev/null
	@grep -q '</svg>' $@ 2>/dev/null || { echo "views-sky130: xschem did not write $@" >&2; rm -f $@; exit 1; }
