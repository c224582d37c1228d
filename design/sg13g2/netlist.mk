# Schematic netlist and views for sg13g2

PDK_ROOT ?= /opt/pdk
XSCHEM ?= xschem
SG13G2_XSCHEM_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem
SG13G2_SCHEMATICS := design/sg13g2
SG13G2_NETLIST := build/sg13g2/csa_shaper.spice
SG13G2_VIEWS_TCL := design/sky130/views.tcl

# The kit's xschemrc takes its paths from PDK, which a SKY130 shell may have set, and it
# resets XSCHEM_LIBRARY_PATH, so the cell folder is put in front of it afterwards with
# --tcl rather than through the environment.
SG13G2_XSCHEM := PDK=ihp-sg13g2 $(XSCHEM) --rcfile $(SG13G2_XSCHEM_KIT)/xschemrc
SG13G2_XSCHEM_TCL := set undo_type memory; set top_is_subckt 1; \
	set XSCHEM_LIBRARY_PATH $(abspath $(SG13G2_SCHEMATICS)):$$XSCHEM_LIBRARY_PATH

.PHONY: netlist-sg13g2
netlist-sg13g2: $(SG13G2_NETLIST)

# xschem exits with 0 when it cannot write the netlist, and it still writes one when a
# symbol is missing, so the recipe checks the file itself.
$(SG13G2_NETLIST): $(wildcard $(SG13G2_SCHEMATICS)/*.sch $(SG13G2_SCHEMATICS)/*.sym)
	@mkdir -p $(HOME)/.xschem $(@D)
	@rm -f $@
	$(SG13G2_XSCHEM) --tcl '$(SG13G2_XSCHEM_TCL)' \
		-n -s -q -x -o $(abspath $(@D)) -N $(@F) $(SG13G2_SCHEMATICS)/csa_shaper.sch \
		|| { rm -f $@; exit 1; }
	@if ! grep -q '^\.subckt csa_shaper ' $@ 2>/dev/null || grep -q 'IS MISSING' $@; then \
		echo "netlist-sg13g2: xschem did not write a complete $@" >&2; rm -f $@; exit 1; fi
	@echo "netlist-sg13g2: wrote $@"

# Views of the sheets for the documents
SG13G2_VIEWS_DIR ?= doc/views/sg13g2
SG13G2_VIEWS := $(patsubst $(SG13G2_SCHEMATICS)/%.sch,$(SG13G2_VIEWS_DIR)/%.svg,\
	$(wildcard $(SG13G2_SCHEMATICS)/*.sch))

.PHONY: views-sg13g2
views-sg13g2: $(SG13G2_VIEWS)

$(SG13G2_VIEWS_DIR)/%.svg: $(SG13G2_SCHEMATICS)/%.sch $(SG13G2_VIEWS_TCL) \
		$(wildcard $(SG13G2_SCHEMATICS)/*.sym)
	@mkdir -p $(HOME)/.xschem $(@D)
	@rm -f $@
	$(SG13G2_XSCHEM) \
		--tcl '$(SG13G2_XSCHEM_TCL); set dark_colorscheme 0; set view_file $(abspath $@); set view_source $<' \
		-q -x --command 'source $(abspath $(SG13G2_VIEWS_TCL))' $< < /dev/null
	@grep -q '</svg>' $@ 2>/dev/null || { echo "views-sg13g2: xschem did not write $@" >&2; rm -f $@; exit 1; }
