../sky130/startup.spice