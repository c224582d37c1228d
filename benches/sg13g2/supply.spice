../sky130/supply.spice