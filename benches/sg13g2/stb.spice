../sky130/stb.spice