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
input device M1A, M1B and M1C} 740 -490 0 0 0.3 0.3 {}
T {feedback capacitor} 1040 60 0 0 0.4 0.4 {}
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
N 120 250 120 260 {lab=ncs}
N 120 260 120 270 {lab=ncs}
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
N 620 30 620 0 {lab=nd}
N 620 0 720 0 {lab=nd}
N 780 60 820 60 {lab=in}
N 820 60 860 60 {lab=in}
N 820 60 820 140 {lab=in}
N 660 60 660 140 {lab=in}
N 600 140 660 140 {lab=in}
N 660 140 760 140 {lab=in}
N 760 140 820 140 {lab=in}
N 820 140 1060 140 {lab=in}
N 820 -150 1440 -150 {lab=out}
N 1010 -150 1010 320 {lab=out}
N 1010 320 1060 320 {lab=out}
N 1060 200 1060 140 {lab=in}
N 1060 260 1060 320 {lab=out}
C {devices/iopin.sym} 40 -420 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 340 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 600 140 0 0 {name=p3 lab=in}
C {devices/opin.sym} 1440 -150 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 40 -60 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} 40 -20 0 0 {name=p6 lab=vbp}
C {devices/lab_pin.sym} 80 -420 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 340 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -60 0 1 {name=l3 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l4 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -340 0 1 {name=C5
l=2u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -370 1 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -340 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -160 0 1 {name=C6
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -160 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 120 -130 3 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -160 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 240 -250 2 1 {name=RF
w=0.5e-6
l=400e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=205.7k
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -180 0 0 {name=CB
l=10u
w=100u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -210 1 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -150 3 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -180 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l14 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 240 -180 3 0 {name=l15 sig_type=std_logic lab=vbpc}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -340 0 1 {name=C4
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -370 1 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -340 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -160 0 1 {name=C3
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -160 0 1 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 -130 3 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -160 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 560 -250 2 1 {name=RP
w=0.5e-6
l=180e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=92.63k
}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -180 0 0 {name=CP
l=10u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -210 1 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -150 3 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -180 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -280 0 0 {name=l25 sig_type=std_logic lab=vcpr}
C {devices/lab_pin.sym} 560 -180 3 0 {name=l26 sig_type=std_logic lab=vcp}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 40 0 1 {name=C1
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 10 1 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 40 0 1 {name=l28 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 40 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 220 0 1 {name=C2
l=0.25u
w=3.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 220 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 260 0 0 {name=l30 sig_type=std_logic lab=ncs}
C {sg13g2_pr/rppd.sym} 120 300 0 0 {name=RS
w=0.5e-6
l=550e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=282.7k
}
C {devices/lab_pin.sym} 120 330 3 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 240 130 2 1 {name=RN
w=0.5e-6
l=400e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=205.7k
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 220 0 0 {name=CN
l=10u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 190 1 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 250 3 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 220 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 100 0 0 {name=l36 sig_type=std_logic lab=vcnr}
C {devices/lab_pin.sym} 240 220 3 0 {name=l37 sig_type=std_logic lab=vcn}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -340 0 0 {name=M4
l=2u
w=45u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -370 1 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l51 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 820 -340 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -220 0 0 {name=M3
l=0.5u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -220 0 0 {name=l53 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l55 sig_type=std_logic lab=np}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -80 0 0 {name=M2
l=0.25u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l56 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 3 0 {name=l58 sig_type=std_logic lab=nd}
C {sg13g2_pr/rppd.sym} 720 -200 2 1 {name=RL
w=1e-6
l=118e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=30.57k
}
C {devices/lab_pin.sym} 720 -230 1 0 {name=l59 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 60 0 1 {name=M1A
l=0.19u
w=79.84u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 90 3 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 60 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 60 0 0 {name=M1B
l=0.19u
w=79.84u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 90 3 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 60 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 60 0 1 {name=M1C
l=0.19u
w=79.84u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 90 3 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 60 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1060 230 0 0 {name=CF
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {devices/ipin.sym} 40 20 0 0 {name=p7 lab=vfb}
N 80 20 40 20 {lab=vfb}
C {devices/lab_pin.sym} 80 20 0 1 {name=l101 sig_type=std_logic lab=vfb}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 40 0 1 {name=T7
l=8u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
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
C {sg13g2_pr/sg13_lv_nmos.sym} 460 160 0 1 {name=T8A
l=10u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 160 0 1 {name=l105 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 160 0 0 {name=l106 sig_type=std_logic lab=vss}
N 440 190 440 220 {lab=ts1}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 250 0 1 {name=T8B
l=10u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 480 250 0 1 {name=l107 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 440 250 0 0 {name=l108 sig_type=std_logic lab=vss}
N 440 280 440 310 {lab=ts2}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 340 0 1 {name=T8C
l=10u
w=1u
ng=1
m=1
model=sg13_lv_nmos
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 470 0 0 {name=T3
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 440 1 0 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l113 sig_type=std_logic lab=vtp}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l114 sig_type=std_logic lab=vdd}
N 1300 500 1300 530 {lab=fp}
N 1120 530 1300 530 {lab=fp}
N 1300 530 1460 530 {lab=fp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=T2B
l=10u
w=0.75u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1120 570 1120 530 {lab=fp}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 630 3 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 600 0 0 {name=T1
l=10u
w=0.9u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1300 570 1300 530 {lab=fp}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l117 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 600 0 1 {name=T2A
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1460 570 1460 530 {lab=fp}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l119 sig_type=std_logic lab=vdd}
N 1300 630 1300 700 {lab=in}
N 960 700 1300 700 {lab=in}
N 960 140 960 700 {lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 760 0 1 {name=T5
l=0.13u
w=0.9u
ng=6
m=1
model=sg13_lv_nmos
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 760 0 0 {name=T4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 790 3 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 760 0 1 {name=l123 sig_type=std_logic lab=vss}
N 1460 700 1540 700 {lab=ng}
N 1540 700 1540 760 {lab=ng}
N 1540 760 1620 760 {lab=ng}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 760 0 0 {name=T6
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 730 1 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 790 3 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 760 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 530 1 0 {name=l200 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1540 730 0 1 {name=l201 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 440 205 0 0 {name=l202 sig_type=std_logic lab=ts1}
C {devices/lab_pin.sym} 440 295 0 0 {name=l203 sig_type=std_logic lab=ts2}
