v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PTAT reference} 120 -380 0 0 0.4 0.4 {}
T {decoupling} 400 -380 0 0 0.4 0.4 {}
T {start-up} 620 -380 0 0 0.4 0.4 {}
N 40 -300 1160 -300 {lab=vdd}
N 40 300 1160 300 {lab=vss}
N 140 -230 140 -300 {lab=vdd}
N 300 -230 300 -300 {lab=vdd}
N 180 -200 220 -200 {lab=vbp}
N 220 -200 260 -200 {lab=vbp}
N 140 -170 140 -140 {lab=vbp}
N 140 -140 220 -140 {lab=vbp}
N 220 -140 220 -200 {lab=vbp}
N 220 -140 220 -100 {lab=vbp}
N 140 -140 140 -30 {lab=vbp}
N 300 -170 300 -60 {lab=vbn}
N 180 0 220 0 {lab=vbn}
N 220 0 260 0 {lab=vbn}
N 300 -30 300 -60 {lab=vbn}
N 300 -60 220 -60 {lab=vbn}
N 220 -60 220 0 {lab=vbn}
N 220 0 220 100 {lab=vbn}
N 300 30 300 300 {lab=vss}
N 140 30 140 50 {lab=vptat}
N 140 50 140 70 {lab=vptat}
N 140 130 140 300 {lab=vss}
N 220 -100 1000 -100 {lab=vbp}
N 220 100 1000 100 {lab=vbn}
N 420 -200 420 -100 {lab=vbp}
N 460 -230 460 -300 {lab=vdd}
N 420 200 420 100 {lab=vbn}
N 460 230 460 300 {lab=vss}
N 660 170 660 -100 {lab=vbp}
N 660 230 660 300 {lab=vss}
N 600 200 620 200 {lab=st}
N 600 140 600 200 {lab=st}
N 600 140 820 140 {lab=st}
N 820 140 820 170 {lab=st}
N 780 200 780 100 {lab=vbn}
N 820 230 820 300 {lab=vss}
N 820 140 1120 140 {lab=st}
N 1120 -300 1120 -270 {lab=vdd}
N 1120 -210 1120 -190 {lab=s3}
N 1120 -130 1120 -110 {lab=s2}
N 1120 -50 1120 -30 {lab=s1}
N 1120 30 1120 140 {lab=st}
N 1060 -240 1080 -240 {lab=vss}
N 1060 -240 1060 -160 {lab=vss}
N 1060 -160 1080 -160 {lab=vss}
N 1060 -160 1060 -80 {lab=vss}
N 1060 -80 1080 -80 {lab=vss}
N 1060 -80 1060 0 {lab=vss}
N 1060 0 1080 0 {lab=vss}
N 1060 0 1060 60 {lab=vss}
C {devices/iopin.sym} 40 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 300 0 1 {name=p2 lab=vss}
C {devices/opin.sym} 1000 100 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} 1000 -100 0 0 {name=p4 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 1 {name=B3
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -200 0 0 {name=B4
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -200 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 1 {name=B2
l=2u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=B1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 50 0 0 {name=l5 sig_type=std_logic lab=vptat}
C {sg13g2_pr/rppd.sym} 140 100 0 0 {name=RB
w=0.5e-6
l=260e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=133.7k
}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -200 0 0 {name=BP
l=10u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=BN
l=10u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 170 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=S1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 200 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=S2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 200 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 140 3 0 {name=l11 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -240 0 0 {name=S6
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -240 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -160 0 0 {name=S5
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -80 0 0 {name=S4
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=S3
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 60 3 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l19 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l20 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=l21 sig_type=std_logic lab=s1}
