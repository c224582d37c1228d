../sky130/feedback.spice