* two-pole loop of ideal elements whose transconductance is split in two halves,
* with their gates on two pieces of one net, as an extraction with wire resistance leaves them
.subckt half_nfet d g s b
RG g s 400k
CG g s 0.25p
CGD g d {cgd}
G1 d s g s 0.5m
.ends
.subckt feedback_res a b
R1 a b 300k
.ends
.subckt loop_dut p
X1 o j 0 0 half_nfet
X2 o j__1 0 0 half_nfet
RW j j__1 10
RO o 0 100k
CO o 0 2p
XRF o j feedback_res
RIN j p 100k
.ends
