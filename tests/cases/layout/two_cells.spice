** two cells, written for the layout reader's tests
.subckt top a b vdd vss
*.PININFO a:I b:O vdd:B vss:B
XA a n vdd vss amp
XR1 n b vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
.ends

.subckt amp in out vdd vss
XM1 mid in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' nrd='0.29 / W' mult=1 m=1
XM2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 mult=1 m=1
XC1 mid out sky130_fd_pr__cap_mim_m3_1 W=5 L=6 MF=1 m=1
.ends
.end
