../sky130/leakage.spice