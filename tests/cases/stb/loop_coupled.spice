* two-pole loop of ideal elements with a coupling capacitor in series with its feedback resistor
.subckt gm_nfet d g s b
RG g s 200k
CG g s 0.5p
CGD g d {cgd}
G1 d s g s 1m
.ends
.subckt feedback_res a b
R1 a b 300k
.ends
.subckt loop_dut p
X1 o j 0 0 gm_nfet
RO o 0 100k
CO o 0 2p
CC o m 10p
XRF m j feedback_res
RIN j p 100k
.ends
