../sky130/load.spice