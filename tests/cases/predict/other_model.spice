* input device of a model that the kit's fit does not hold
.subckt chan in out vdd vss
XM1 d in vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=50 nf=5
XCF in out sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
.ends
