* common-source loop of SG13G2 kit subcircuits, fed back through an rppd resistor
.subckt sg_loop vdd
XM1 o j 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
RL o vdd 50k
CO o 0 2p
XRF o j 0 rppd w=0.5e-6 l=577e-6 m=1 b=0
CJ j 0 0.5p
.ends
