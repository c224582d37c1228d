../sky130/predict.spice