../sky130/noise.spice