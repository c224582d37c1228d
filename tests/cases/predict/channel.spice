* small channel: two input instances, a MIM feedback capacitor, a PMOS and a wire capacitor on the input
.subckt chan in out vdd vss
XA vdd vss in out front
C9 in vss 12f
.ends

.subckt front vdd vss in out
XM1A d in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=50 nf=5
+ ad=1 as=1
XM1B d in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=50 nf=5
XCF in out sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XT1 in vb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1
XL d vb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2
XR out d vss sky130_fd_pr__res_high_po_0p35 L=100 mult=1 m=1
.ends
