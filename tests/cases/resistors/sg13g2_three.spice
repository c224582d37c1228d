* one segment of each SG13G2 resistor, rppd, rhigh and rsil, which the resistor check must pass
.subckt passed a b c vss
XR1 a b vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR2 b c vss rhigh w=0.5e-6 l=20e-6 m=1 b=0
XR3 c vss vss rsil w=0.5e-6 l=20e-6 m=1 b=0
.ends
