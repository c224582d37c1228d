v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {load bias and gate filter} 80 -480 0 0 0.4 0.4 {}
T {PMOS cascode bias and gate filter} 400 -480 0 0 0.4 0.4 {}
T {feedback tail bias} 400 -60 0 0 0.4 0.4 {}
T {NMOS cascode bias and gate filter} 80 -100 0 0 0.4 0.4 {}
T {charge amplifier} 740 -520 0 0 0.4 0.4 {}
T {load M4 and RL, cascodes M3 and M2,
input device M1A and M1B} 740 -490 0 0 0.3 0.3 {}
T {feedback capacitor and start-up} 1040 60 0 0 0.4 0.4 {}
N 80 -420 40 -420 {lab=vdd}
N 80 340 40 340 {lab=vss}
N 80 -60 40 -60 {lab=vbn}
N 80 -20 40 -20 {lab=vbp}
N 120 -310 120 -280 {lab=vbr}
N 120 -280 120 -190 {lab=vbr}
N 160 -340 180 -340 {lab=vbr}
N 180 -340 180 -280 {lab=vbr}
N 120 -280 180 -280 {lab=vbr}
N 180 -280 240 -280 {lab=vbr}
N 240 -220 240 -180 {lab=vbpc}
N 240 -180 300 -180 {lab=vbpc}
N 440 -310 440 -280 {lab=vcpr}
N 440 -280 440 -190 {lab=vcpr}
N 480 -340 500 -340 {lab=vcpr}
N 500 -340 500 -280 {lab=vcpr}
N 440 -280 500 -280 {lab=vcpr}
N 500 -280 560 -280 {lab=vcpr}
N 560 -220 560 -180 {lab=vcp}
N 560 -180 620 -180 {lab=vcp}
N 120 70 120 100 {lab=vcnr}
N 120 100 120 190 {lab=vcnr}
N 160 220 180 220 {lab=vcnr}
N 180 220 180 100 {lab=vcnr}
N 120 100 180 100 {lab=vcnr}
N 180 100 240 100 {lab=vcnr}
N 240 160 240 220 {lab=vcn}
N 240 220 300 220 {lab=vcn}
N 820 -310 820 -280 {lab=np}
N 820 -280 820 -250 {lab=np}
N 820 -190 820 -150 {lab=out}
N 820 -150 820 -110 {lab=out}
N 820 -50 820 0 {lab=nd}
N 740 30 740 0 {lab=nd}
N 740 0 820 0 {lab=nd}
N 820 0 900 0 {lab=nd}
N 900 0 900 30 {lab=nd}
N 720 -170 720 0 {lab=nd}
N 720 0 740 0 {lab=nd}
N 780 60 820 60 {lab=in}
N 820 60 860 60 {lab=in}
N 820 60 820 140 {lab=in}
N 760 140 820 140 {lab=in}
N 820 140 1360 140 {lab=in}
N 820 -150 1440 -150 {lab=out}
N 1010 -150 1010 320 {lab=out}
N 1010 320 1260 320 {lab=out}
N 1060 200 1060 140 {lab=in}
N 1060 260 1060 320 {lab=out}
N 1280 230 1260 230 {lab=out}
N 1260 230 1260 320 {lab=out}
N 1320 260 1320 290 {lab=in}
N 1320 290 1360 290 {lab=in}
N 1360 290 1360 140 {lab=in}
C {devices/iopin.sym} 40 -420 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 340 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 760 140 0 0 {name=p3 lab=in}
C {devices/opin.sym} 1440 -150 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 40 -60 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} 40 -20 0 0 {name=p6 lab=vbp}
C {devices/lab_pin.sym} 80 -420 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 340 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -60 0 1 {name=l3 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l4 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -340 0 1 {name=C5
W=12
L=2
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
C {devices/lab_pin.sym} 120 -370 1 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -340 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -160 0 1 {name=C6
W=16
L=2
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
C {devices/lab_pin.sym} 160 -160 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 120 -130 3 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -160 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 -250 0 0 {name=RF
L=800
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -180 0 0 {name=CB
W=100
L=12
nf=10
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
C {devices/lab_pin.sym} 340 -210 1 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -150 3 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -180 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l14 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 240 -180 3 0 {name=l15 sig_type=std_logic lab=vbpc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -340 0 1 {name=C4
W=2
L=4
nf=1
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
C {devices/lab_pin.sym} 440 -370 1 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -340 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -160 0 1 {name=C3
W=8
L=2
nf=1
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
C {devices/lab_pin.sym} 480 -160 0 1 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 -130 3 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -160 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -250 0 0 {name=RP
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 540 -250 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -180 0 0 {name=CP
W=20
L=10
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
C {devices/lab_pin.sym} 660 -210 1 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -150 3 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -180 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -280 0 0 {name=l25 sig_type=std_logic lab=vcpr}
C {devices/lab_pin.sym} 560 -180 3 0 {name=l26 sig_type=std_logic lab=vcp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 40 0 1 {name=C1
W=4
L=4
nf=1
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
C {devices/lab_pin.sym} 120 10 1 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 40 0 1 {name=l28 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 40 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 220 0 1 {name=C2
W=0.42
L=8
nf=1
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
C {devices/lab_pin.sym} 120 250 3 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 220 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 130 0 0 {name=RN
L=300
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 220 130 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 220 0 0 {name=CN
W=40
L=10
nf=4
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
C {devices/lab_pin.sym} 340 190 1 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 250 3 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 220 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 100 0 0 {name=l36 sig_type=std_logic lab=vcnr}
C {devices/lab_pin.sym} 240 220 3 0 {name=l37 sig_type=std_logic lab=vcn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -340 0 0 {name=M4
W=45
L=2
nf=5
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
C {devices/lab_pin.sym} 820 -370 1 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l51 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 820 -340 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -220 0 0 {name=M3
W=12
L=0.5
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
C {devices/lab_pin.sym} 780 -220 0 0 {name=l53 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l55 sig_type=std_logic lab=np}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -80 0 0 {name=M2
W=20
L=0.25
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
C {devices/lab_pin.sym} 780 -80 0 0 {name=l56 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 3 0 {name=l58 sig_type=std_logic lab=nd}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 -200 0 0 {name=RL
L=70
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -230 1 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 60 0 1 {name=M1A
W=50.875
L=0.25
nf=5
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
C {devices/lab_pin.sym} 740 90 3 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 60 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 60 0 0 {name=M1B
W=50.875
L=0.25
nf=5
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
C {devices/lab_pin.sym} 900 90 3 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 60 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 230 0 0 {name=CF model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 230 0 0 {name=K1
W=0.42
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 200 1 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/ipin.sym} 40 20 0 0 {name=p7 lab=vfb}
N 80 20 40 20 {lab=vfb}
C {devices/lab_pin.sym} 80 20 0 1 {name=l101 sig_type=std_logic lab=vfb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 40 0 1 {name=T7
W=1
L=8
nf=1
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
C {devices/lab_pin.sym} 440 10 1 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 40 0 0 {name=l103 sig_type=std_logic lab=vdd}
N 440 70 440 100 {lab=vtp}
N 480 40 500 40 {lab=vtp}
N 500 40 500 100 {lab=vtp}
N 440 100 500 100 {lab=vtp}
N 500 100 540 100 {lab=vtp}
C {devices/lab_pin.sym} 540 100 0 1 {name=l104 sig_type=std_logic lab=vtp}
N 440 100 440 130 {lab=vtp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 160 0 1 {name=T8A
W=1
L=16
nf=1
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
C {devices/lab_pin.sym} 480 160 0 1 {name=l105 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 160 0 0 {name=l106 sig_type=std_logic lab=vss}
N 440 190 440 220 {lab=ts1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 250 0 1 {name=T8B
W=1
L=16
nf=1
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
C {devices/lab_pin.sym} 480 250 0 1 {name=l107 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 250 0 0 {name=l108 sig_type=std_logic lab=vss}
N 440 280 440 310 {lab=ts2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 340 0 1 {name=T8C
W=1
L=16
nf=1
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
C {devices/lab_pin.sym} 480 340 0 1 {name=l109 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 340 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 370 3 0 {name=l111 sig_type=std_logic lab=vss}
T {feedback transconductor} 1100 400 0 0 0.4 0.4 {}
N 1010 320 1010 370 {lab=out}
N 1010 370 1010 600 {lab=out}
N 1010 600 1080 600 {lab=out}
N 1010 370 1540 370 {lab=out}
N 1540 370 1540 600 {lab=out}
N 1540 600 1500 600 {lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 470 0 0 {name=T3
W=1
L=8
nf=1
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
C {devices/lab_pin.sym} 1300 440 1 0 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l113 sig_type=std_logic lab=vtp}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l114 sig_type=std_logic lab=vdd}
N 1300 500 1300 530 {lab=fp}
N 1120 530 1300 530 {lab=fp}
N 1300 530 1460 530 {lab=fp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 600 0 0 {name=T2B
W=5
L=2
nf=5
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
N 1120 570 1120 530 {lab=fp}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 630 3 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 600 0 0 {name=T1
W=6
L=2
nf=6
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
N 1300 570 1300 530 {lab=fp}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l117 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 600 0 1 {name=T2A
W=1
L=2
nf=1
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
N 1460 570 1460 530 {lab=fp}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l119 sig_type=std_logic lab=vdd}
N 1300 630 1300 700 {lab=in}
N 960 700 1300 700 {lab=in}
N 960 140 960 700 {lab=in}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 760 0 1 {name=T5
W=3
L=10
nf=3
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
N 1300 730 1300 700 {lab=in}
C {devices/lab_pin.sym} 1300 790 3 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 760 0 0 {name=l121 sig_type=std_logic lab=vss}
N 1460 630 1460 700 {lab=ng}
N 1460 700 1460 730 {lab=ng}
N 1400 700 1460 700 {lab=ng}
N 1400 700 1400 760 {lab=ng}
N 1340 760 1400 760 {lab=ng}
N 1400 760 1420 760 {lab=ng}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 760 0 0 {name=T4
W=0.5
L=10
nf=1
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
C {devices/lab_pin.sym} 1460 790 3 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 760 0 1 {name=l123 sig_type=std_logic lab=vss}
N 1460 700 1540 700 {lab=ng}
N 1540 700 1540 760 {lab=ng}
N 1540 760 1620 760 {lab=ng}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 760 0 0 {name=T6
W=10
L=10
nf=1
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
C {devices/lab_pin.sym} 1660 730 1 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 790 3 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 760 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 530 1 0 {name=l200 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1540 730 0 1 {name=l201 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 440 205 0 0 {name=l202 sig_type=std_logic lab=ts1}
C {devices/lab_pin.sym} 440 295 0 0 {name=l203 sig_type=std_logic lab=ts2}
