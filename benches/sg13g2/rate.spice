../sky130/rate.spice