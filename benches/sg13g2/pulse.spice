../sky130/pulse.spice