v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {differentiator} 60 -120 0 0 0.4 0.4 {}
T {shaping amplifier} 360 -460 0 0 0.4 0.4 {}
T {integrator and output buffer} 840 -240 0 0 0.4 0.4 {}
T {reference} 60 60 0 0 0.4 0.4 {}
N 80 -420 40 -420 {lab=vdd}
N 80 500 40 500 {lab=vss}
N 80 440 40 440 {lab=vbn}
N 40 -40 90 -40 {lab=in}
N 150 -40 180 -40 {lab=nd}
N 240 -40 320 -40 {lab=ny}
N 320 -40 320 80 {lab=ny}
N 320 80 360 80 {lab=ny}
N 320 -40 320 -340 {lab=ny}
N 320 -340 420 -340 {lab=ny}
N 420 -340 450 -340 {lab=ny}
N 420 -340 420 -270 {lab=ny}
N 420 -270 450 -270 {lab=ny}
N 510 -340 540 -340 {lab=nl}
N 540 -340 800 -340 {lab=nl}
N 540 -340 540 -270 {lab=nl}
N 510 -270 540 -270 {lab=nl}
N 800 -340 800 -40 {lab=nl}
N 440 -160 460 -160 {lab=pm}
N 400 -130 400 -100 {lab=pm}
N 400 -100 450 -100 {lab=pm}
N 450 -100 450 -160 {lab=pm}
N 400 -100 400 50 {lab=pm}
N 500 -130 500 -60 {lab=o1}
N 500 -60 500 50 {lab=o1}
N 500 -60 640 -60 {lab=o1}
N 640 -60 640 -160 {lab=o1}
N 640 -160 680 -160 {lab=o1}
N 640 -60 640 0 {lab=o1}
N 640 60 640 90 {lab=ncc}
N 640 150 640 180 {lab=nl}
N 640 180 760 180 {lab=nl}
N 760 180 760 -40 {lab=nl}
N 400 110 400 140 {lab=tail}
N 400 140 500 140 {lab=tail}
N 500 140 500 110 {lab=tail}
N 460 140 460 170 {lab=tail}
N 540 80 580 80 {lab=vref}
N 720 -130 720 -40 {lab=nl}
N 720 -40 720 50 {lab=nl}
N 720 -40 800 -40 {lab=nl}
N 800 -40 850 -40 {lab=nl}
N 910 -40 960 -40 {lab=n3}
N 960 -40 960 60 {lab=n3}
N 960 -40 1040 -40 {lab=n3}
N 120 170 120 190 {lab=vref}
N 120 190 120 210 {lab=vref}
N 120 190 200 190 {lab=vref}
C {devices/iopin.sym} 40 -420 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 500 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -40 0 0 {name=p3 lab=in}
C {devices/ipin.sym} 40 440 0 0 {name=p5 lab=vbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -40 1 0 {name=CD model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -270 3 0 {name=CL model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 30 0 0 {name=CC model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -420 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 500 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 440 0 1 {name=l3 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/res_high_po_0p69.sym} 210 -40 3 0 {name=R1
L=132
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 210 -20 3 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 -340 3 0 {name=R2
L=380
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -320 3 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 80 0 0 {name=O1
W=10
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 400 80 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 80 0 1 {name=O2
W=10
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 80 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 80 0 1 {name=l8 sig_type=std_logic lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -160 0 1 {name=O3
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -190 1 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -160 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -160 0 0 {name=O4
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -190 1 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 200 0 0 {name=O5A
W=54
L=2
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 200 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 460 230 3 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 200 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -160 0 0 {name=O6
W=32
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -190 1 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 80 0 0 {name=O7A
W=54
L=2
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 80 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 720 110 3 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 80 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 640 120 0 0 {name=RZ
L=40
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 120 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l22 sig_type=std_logic lab=ny}
C {devices/lab_pin.sym} 720 -40 0 0 {name=l23 sig_type=std_logic lab=nl}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l24 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 460 140 3 0 {name=l25 sig_type=std_logic lab=tail}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 -40 3 0 {name=R3
L=175
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 -20 3 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 60 0 0 {name=C3
W=20
L=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 30 1 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 90 3 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 60 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -40 0 0 {name=F
W=60
L=0.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -40 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 100 0 0 {name=FS
W=72
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -40 1 0 {name=l36 sig_type=std_logic lab=n3}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 140 0 0 {name=RA
L=220
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 110 1 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 140 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 240 0 0 {name=RB1
L=350
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 240 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 330 0 0 {name=RB2
L=430
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 360 3 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 330 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/opin.sym} 200 285 0 0 {name=p6 lab=vfb}
N 120 270 120 285 {lab=vfb}
N 120 285 120 300 {lab=vfb}
N 120 285 200 285 {lab=vfb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 190 0 0 {name=CR
W=100
L=6.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 160 1 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 220 3 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 190 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 190 0 0 {name=l45 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 180 -40 3 0 {name=l46 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l47 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 640 90 0 1 {name=l48 sig_type=std_logic lab=ncc}
N 500 140 560 140 {lab=tail}
N 560 140 560 170 {lab=tail}
N 840 50 840 -40 {lab=nl}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 200 0 0 {name=O5B
W=54
L=2
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 200 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 560 230 3 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 200 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 80 0 0 {name=O7B
W=54
L=2
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 80 0 0 {name=l52 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 840 110 3 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 80 0 1 {name=l54 sig_type=std_logic lab=vss}
N 1080 -100 1080 -85 {lab=x}
N 1080 -85 1080 -70 {lab=x}
N 1080 -85 1130 -85 {lab=x}
N 1190 -85 1220 -85 {lab=g}
N 1220 -85 1220 100 {lab=g}
N 1080 -10 1080 30 {lab=out}
N 1080 30 1260 30 {lab=out}
N 1260 30 1260 70 {lab=out}
N 1260 30 1340 30 {lab=out}
N 1340 30 1400 30 {lab=out}
N 1280 -85 1300 -85 {lab=vbn}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 -130 0 0 {name=RX
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 -160 1 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -130 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -85 1 0 {name=CX model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 -85 3 0 {name=RG
L=800
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1250 -65 3 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -85 0 1 {name=l55 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1260 130 3 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 60 0 0 {name=CO model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 90 3 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/opin.sym} 1400 30 0 0 {name=p4 lab=out}
C {devices/lab_pin.sym} 1080 -85 0 0 {name=l37 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l57 sig_type=std_logic lab=g}
