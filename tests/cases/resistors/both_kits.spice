* resistors of two kits in one netlist, for which the check must be told the kit
.subckt mixed a b vss
XR1 a b vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XR2 a b vss rppd w=0.5e-6 l=10e-6 m=1 b=0
.ends
