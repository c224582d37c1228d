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
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {in} -75 -6 0 0 0.2 0.2 {}
T {out} 75 -6 0 1 0.2 0.2 {}
T {vdd} -10 -35 0 0 0.2 0.2 {}
T {vss} -10 23 0 0 0.2 0.2 {}
T {@symname} -80 45 0 0 0.3 0.3 {}
T {@name} 85 -65 0 0 0.2 0.2 {}
