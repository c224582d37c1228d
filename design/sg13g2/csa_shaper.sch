v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 40 -180 960 -180 {lab=vdd}
N 40 440 960 440 {lab=vss}
N 200 160 200 -180 {lab=vdd}
N 200 320 200 440 {lab=vss}
N 500 -100 500 -180 {lab=vdd}
N 500 100 500 440 {lab=vss}
N 900 -100 900 -180 {lab=vdd}
N 900 60 900 440 {lab=vss}
N 40 -40 400 -40 {lab=in}
N 600 0 700 0 {lab=co}
N 700 0 700 -40 {lab=co}
N 700 -40 800 -40 {lab=co}
N 300 220 360 220 {lab=vbn}
N 360 220 360 0 {lab=vbn}
N 360 0 400 0 {lab=vbn}
N 360 220 760 220 {lab=vbn}
N 760 220 760 20 {lab=vbn}
N 760 20 800 20 {lab=vbn}
N 300 260 380 260 {lab=vbp}
N 380 260 380 40 {lab=vbp}
N 380 40 400 40 {lab=vbp}
N 1000 -20 1080 -20 {lab=out}
N 600 40 740 40 {lab=vfb}
N 740 40 740 0 {lab=vfb}
N 740 0 800 0 {lab=vfb}
C {devices/ipin.sym} 40 -40 0 0 {name=p1 lab=in}
C {devices/opin.sym} 1080 -20 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 40 -180 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} 40 440 0 1 {name=p4 lab=vss}
C {bias.sym} 200 240 0 0 {name=XBIAS}
C {csa.sym} 500 0 0 0 {name=XCSA}
C {shaper.sym} 900 -20 0 0 {name=XSH}
C {devices/lab_pin.sym} 700 0 0 1 {name=l1 sig_type=std_logic lab=co}
C {devices/lab_pin.sym} 360 220 3 0 {name=l2 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 380 260 3 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 740 40 3 0 {name=l4 sig_type=std_logic lab=vfb}
