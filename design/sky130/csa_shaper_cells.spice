* csa_shaper cells, source of the generated schematics
.subckt bias vdd vss vbn vbp
XB1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1
XB2 vbp vbn vptat vss sky130_fd_pr__nfet_01v8_lvt L=2 W=64 nf=8
XRB1 vptat rb1 vss sky130_fd_pr__res_high_po_0p35 L=30 mult=1
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 L=30 mult=1
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 L=30 mult=1
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p35 L=30 mult=1
XRB5 rb4 vss vss sky130_fd_pr__res_high_po_0p35 L=30 mult=1
XB3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1
XB4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1
XBN vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=20 nf=2
XBP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=10 W=20 nf=2
XS1 vbp st vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1
XS2 st vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1
XS3 st vss s1 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XS4 s1 vss s2 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XS5 s2 vss s3 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
XS6 s3 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1
.ends
.subckt csa vdd vss in out vbn vbp
XM1A nd in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=100 nf=10
XM1B nd in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=100 nf=10
XM1C nd in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=100 nf=10
XM2 out vcn nd vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=50 nf=5
XM3 out vcp np vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=6
XM4 np vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=140 nf=14
XC5 vbr vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=3 nf=1
XRF1 vbr rf1 vss sky130_fd_pr__res_xhigh_po_0p35 L=30 mult=1
XRF2 rf1 rf2 vss sky130_fd_pr__res_xhigh_po_0p35 L=30 mult=1
XRF3 rf2 rf3 vss sky130_fd_pr__res_xhigh_po_0p35 L=30 mult=1
XRF4 rf3 rf4 vss sky130_fd_pr__res_xhigh_po_0p35 L=30 mult=1
XRF5 rf4 rf5 vss sky130_fd_pr__res_xhigh_po_0p35 L=30 mult=1
XRF6 rf5 rf6 vss sky130_fd_pr__res_xhigh_po_0p35 L=30 mult=1
XRF7 rf6 rf7 vss sky130_fd_pr__res_xhigh_po_0p35 L=30 mult=1
XRF8 rf7 rf8 vss sky130_fd_pr__res_xhigh_po_0p35 L=30 mult=1
XRF9 rf8 rf9 vss sky130_fd_pr__res_xhigh_po_0p35 L=30 mult=1
XRF10 rf9 vbpc vss sky130_fd_pr__res_xhigh_po_0p35 L=30 mult=1
XCB vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=10 W=80 nf=8
XC6 vbr vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=16 nf=2
XC1 vcnr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1
XC2 vcnr vcnr vss vss sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1
XRN1 vcnr rn1 vss sky130_fd_pr__res_xhigh_po_0p35 L=25 mult=1
XRN2 rn1 rn2 vss sky130_fd_pr__res_xhigh_po_0p35 L=25 mult=1
XRN3 rn2 rn3 vss sky130_fd_pr__res_xhigh_po_0p35 L=25 mult=1
XRN4 rn3 vcn vss sky130_fd_pr__res_xhigh_po_0p35 L=25 mult=1
XCN vss vcn vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=20 nf=2
XC3 vcpr vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1
XC4 vcpr vcpr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.5 nf=1
XRP1 vcpr rp1 vss sky130_fd_pr__res_xhigh_po_0p35 L=25 mult=1
XRP2 rp1 rp2 vss sky130_fd_pr__res_xhigh_po_0p35 L=25 mult=1
XRP3 rp2 rp3 vss sky130_fd_pr__res_xhigh_po_0p35 L=25 mult=1
XRP4 rp3 vcp vss sky130_fd_pr__res_xhigh_po_0p35 L=25 mult=1
XCP vdd vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=10 W=20 nf=2
XCF in out sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XD1 vr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1
XD2 vr vr vss vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=4.3 nf=1
XD3 vgf vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=0.42 nf=1
XDR vgf vgf vr vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
XF1 in vgf out vss sky130_fd_pr__nfet_01v8_lvt L=3 W=0.42 nf=1
XK1 vdd out in vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1
.ends
.subckt shaper vdd vss in out vbn
XCD nd in sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1
XR1 nd ny vss sky130_fd_pr__res_xhigh_po_0p35 L=19.35 mult=1
XR21 nl r21 vss sky130_fd_pr__res_xhigh_po_0p35 L=36.8 mult=1
XR22 r21 ny vss sky130_fd_pr__res_xhigh_po_0p35 L=36.8 mult=1
XCL ny nl sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
XR3 nl out vss sky130_fd_pr__res_xhigh_po_0p35 L=5.83 mult=1
XCO vss out vss vss sky130_fd_pr__nfet_01v8_lvt L=5 W=25 nf=5
XRA1 vdd ra1 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.5 mult=1
XRA2 ra1 vref vss sky130_fd_pr__res_xhigh_po_0p35 L=27.5 mult=1
XRB1 vref rb1 vss sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1
XRB2 rb1 rb2 vss sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1
XRB3 rb2 rb3 vss sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1
XRB4 rb3 rb4 vss sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1
XRB5 rb4 rb5 vss sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1
XRB6 rb5 vss vss sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1
XCR vss vref vss vss sky130_fd_pr__nfet_01v8_lvt L=5 W=40 nf=8
XO1 pm ny tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=8
XO2 o1 vref tail vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=8
XO3 pm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=4
XO4 o1 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=4
XO5 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=100 nf=10
XO6 nl o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=12
XO7 nl vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=100 nf=10
XCC o1 nl sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1
.ends
.subckt csa_shaper in out vdd vss
XBIAS vdd vss vbn vbp bias
XCSA vdd vss in co vbn vbp csa
XSH vdd vss co out vbn shaper
.ends
