../sky130/noise_shares.spice