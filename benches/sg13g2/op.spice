../sky130/op.spice