* a subcircuit without its .ends
.subckt chan in out vdd vss
XM1 d in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=50 nf=5
