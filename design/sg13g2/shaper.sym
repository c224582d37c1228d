v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 80 0 100 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=vbn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vfb dir=out}
T {vdd} -10 -55 0 0 0.2 0.2 {}
T {vss} -10 43 0 0 0.2 0.2 {}
T {in} -75 -26 0 0 0.2 0.2 {}
T {out} 75 -6 0 1 0.2 0.2 {}
T {vfb} -75 14 0 0 0.2 0.2 {}
T {vbn} -75 34 0 0 0.2 0.2 {}
T {@symname} -80 65 0 0 0.3 0.3 {}
T {@name} 85 -85 0 0 0.2 0.2 {}
