* no device has its gate on the input
.subckt chan in out vdd vss
XM1 in d vss vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=50 nf=5
XCF in out sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
.ends
