* small SG13G2 channel: cascoded input pair on a current source, follower, MIM feedback capacitor,
* subthreshold PMOS feedback, an HV NMOS on the input, and a CR-RC shaper around a common-source stage
.subckt csa_shaper in out vdd vss
XM1A nc in vss vss sg13_lv_nmos w=40u l=0.2u ng=8
XM1B nc in vss vss sg13_lv_nmos w=40u l=0.2u ng=8
XM2 d vcas nc vss sg13_lv_nmos w=20u l=0.25u ng=2
VCAS vcas vss 0.8
I1 vdd d DC 40u
XF vdd d co vss sg13_lv_nmos w=10u l=1u ng=1
I2 co vss DC 5u
XCF in co cap_cmim w=8e-6 l=8e-6
XT1 in vg co vdd sg13_lv_pmos w=1u l=10u ng=1
VG vg vss 0.25
XK1 vdd co in vss sg13_hv_nmos w=0.3u l=10u ng=1
XCD co n1 cap_cmim w=20e-6 l=20e-6
RD n1 vb 100k
VB vb vss 0.5
XS o2 n1 vss vss sg13_lv_nmos w=4u l=1u ng=1
RL vdd o2 20k
RI o2 out 60k
.ends
