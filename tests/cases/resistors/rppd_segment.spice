* one rppd segment, which the resistor check must pass on SG13G2
.subckt passed a b vss
XR1 a b vss rppd w=0.5e-6 l=260e-6 m=1 b=0
.ends
