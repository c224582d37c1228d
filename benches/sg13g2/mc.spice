../sky130/mc.spice