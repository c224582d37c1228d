* one rppd and one rhigh segment, for the check against a library of plain resistors
.subckt rejected a b vss
XR1 a b vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR2 b vss vss rhigh w=0.5e-6 l=20e-6 m=1 b=0
.ends
