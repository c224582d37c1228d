# Kisaro

VENV := build/venv
PYTHON := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

include design/sky130/netlist.mk
include design/sg13g2/netlist.mk

SKY130_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SKY130_GDS := build/sky130/layout/csa_shaper.gds

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

KITS := sky130 sg13g2
SIZE_ARGS := --power 42u --cdet 2p --tpeak 200n
# The SKY130 channel's input branch (32.4 uA at tt), its feedback capacitor and the
# shot-noise current of its feedback devices that kisaro predict gives at tt
SKY130_SIZING_ARGS := --power 38.8u --cdet 2p --tpeak 200n --cf 117f --feedback-current 3.3n
# The same for SG13G2: 35.7 uA at tt, its 10 um by 10 um cmim feedback capacitor, and the
# nominal peaking time of its schematic
SG13G2_SIZING_ARGS := --power 42.9u --cdet 2p --tpeak 195n --cf 152f --feedback-current 2.9n

.PHONY: all netlist views layout signoff test fit size sizing characterise clean
all: netlist layout

netlist: netlist-sky130 netlist-sg13g2

views: views-sky130 views-sg13g2

layout: $(SKY130_GDS)

$(SKY130_GDS): $(SKY130_NETLIST) layout/sky130/csa_shaper.tcl layout/sky130/lib.tcl \
		layout/sky130/netlist.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(SKY130_MAGICRC) layout/sky130/csa_shaper.tcl < /dev/null
	@test -s $@ || { echo "layout: magic wrote no $@" >&2; exit 1; }

signoff: $(VENV)/installed netlist layout
	$(MAKE) --no-print-directory views-sky130 SKY130_VIEWS_DIR=build/sky130/views
	PATH=$(abspath $(VENV))/bin:$$PATH \
		signoff run signoff/csa_shaper_sky130.toml

# Netlist that signoff extracts from the layout, for the characterisation
SKY130_EXTRACTED := build/signoff/csa_shaper_sky130/netlists/csa_shaper.spice

$(SKY130_EXTRACTED): $(SKY130_GDS) $(VENV)/installed
	PATH=$(abspath $(VENV))/bin:$$PATH \
		signoff run signoff/csa_shaper_sky130.toml --only pex
	@test -s $@ || { echo "characterise: signoff wrote no $@" >&2; exit 1; }

# Datasheet of a kit's channel under CACE, from the schematic and the extracted netlist;
# CHARACTERISE_CORNERS=tt keeps it to some corners
KIT ?= sky130
CHARACTERISE_CORNERS ?=
CACE_DIR := build/cace/$(KIT)
CHARACTERISE = PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) -m kisaro.characterise run \
	--kit $(KIT) --config signoff/csa_shaper_$(KIT).toml \
	$(if $(CHARACTERISE_CORNERS),--corners $(CHARACTERISE_CORNERS))

characterise: $(VENV)/installed
	@test -f cace/$(KIT)/csa_shaper.yaml || \
		{ echo "characterise: no CACE datasheet for kit $(KIT) yet" >&2; exit 1; }
	$(MAKE) --no-print-directory netlist layout $(SKY130_EXTRACTED)
	@mkdir -p $(HOME)/.xschem
	$(CHARACTERISE) --source schematic --netlist $(SKY130_NETLIST) --dir $(CACE_DIR)/schematic
	$(CHARACTERISE) --source pex --netlist $(SKY130_EXTRACTED) --dir $(CACE_DIR)/pex
	$(PYTHON) -m kisaro.datasheet --config signoff/csa_shaper_$(KIT).toml \
		--datasheet cace/$(KIT)/csa_shaper.yaml --out $(CACE_DIR)/datasheet.md \
		--results $(CACE_DIR)/schematic/results.json $(CACE_DIR)/pex/results.json

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

# Fit the model to each kit's device; writes kits/KIT/fit.json
fit: $(VENV)/installed
	for kit in $(KITS); do $(VENV)/bin/kisaro fit --kit $$kit || exit 1; done

# Size the input device of each kit for the channel; ENC maps into the method document
size: $(VENV)/installed
	@mkdir -p doc/figures
	for kit in $(KITS); do \
		$(VENV)/bin/kisaro size --kit $$kit $(SIZE_ARGS) --write build/$$kit/sizing.json \
			--map build/$$kit/enc_map.png || exit 1; \
		cp build/$$kit/enc_map.png doc/figures/enc_map_$$kit.png; \
	done

# Size each channel's input device; writes design/KIT/sizing.json
sizing: $(VENV)/installed
	$(VENV)/bin/kisaro size --kit sky130 $(SKY130_SIZING_ARGS) --write
	$(VENV)/bin/kisaro size --kit sg13g2 $(SG13G2_SIZING_ARGS) --write

clean:
	rm -rf build
