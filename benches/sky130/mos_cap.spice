* csa_shaper capacitance of the pole's MOS capacitor XC3, and the swing of nl, during 20 fC
.param cload=1p
XDUT in out vdd vss csa_shaper
VDD vdd 0 {vdd}
VSS vss 0 0
CDET in vss 2p
CLOAD out vss {cload}
IQ in vss PULSE(0 2e-6 100n 0.1n 0.1n 9.9n 1)

.control
save v(xdut.xsh.n3) v(xdut.xsh.nl) @m.xdut.xsh.xc3.msky130_fd_pr__nfet_01v8_lvt[cgg]
tran 1n 700n

* compare the gate capacitance at the bottom of the pulse with its level before
let c = @m.xdut.xsh.xc3.msky130_fd_pr__nfet_01v8_lvt[cgg]
meas tran n3_rest_v find v(xdut.xsh.n3) at=99n
meas tran n3_low_v min v(xdut.xsh.n3) from=100n to=700n
meas tran nl_low_v min v(xdut.xsh.nl) from=100n to=700n
meas tran c3_rest_f find c at=99n
meas tran c3_low_f min c from=100n to=700n
meas tran c3_high_f max c from=100n to=700n
let c3_change_pct = 100 * (c3_low_f / c3_rest_f - 1)
let c3_rest_ff = c3_rest_f * 1e15
let c3_low_ff = c3_low_f * 1e15
let c3_high_ff = c3_high_f * 1e15
print n3_rest_v n3_low_v nl_low_v c3_rest_ff c3_low_ff c3_high_ff c3_change_pct
.endc
.end
