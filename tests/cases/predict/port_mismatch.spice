* an instance that gives its subcircuit too few nets
.subckt chan in out vdd vss
XA vdd vss in front
.ends
.subckt front vdd vss in out
XM1 d in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=50 nf=5
.ends
