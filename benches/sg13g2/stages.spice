* csa_shaper stage by stage: CSA output, amplifier output, last pole and buffer output for 10 fC
.param cload=1p
XDUT in out vdd vss csa_shaper
VDD vdd 0 {vdd}
VSS vss 0 0
CDET in vss 2p
CLOAD out vss {cload}
IQ in vss PULSE(0 1e-6 100n 0.1n 0.1n 9.9n 1)

.control
tran 0.2n 1u

* read each node's level just before the charge
meas tran co_0 find v(xdut.co) at=99n
meas tran nl_0 find v(xdut.xsh.nl) at=99n
meas tran n3_0 find v(xdut.xsh.n3) at=99n
meas tran out_0 find v(out) at=99n

* find each node's greatest change
meas tran co_30 find v(xdut.co) at=130n
meas tran co_max max v(xdut.co)
meas tran nl_min min v(xdut.xsh.nl)
meas tran n3_min min v(xdut.xsh.n3)
meas tran out_min min v(out)
meas tran out_at min_at v(out)
let co_30ns_mv = (co_30 - co_0) * 1e3
let co_peak_mv = (co_max - co_0) * 1e3
let nl_peak_mv = (nl_min - nl_0) * 1e3
let n3_peak_mv = (n3_min - n3_0) * 1e3
let out_peak_mv = (out_min - out_0) * 1e3
let out_peak_ns = out_at * 1e9 - 100
let buffer_gain = out_peak_mv / n3_peak_mv
print co_30ns_mv co_peak_mv nl_peak_mv n3_peak_mv out_peak_mv out_peak_ns buffer_gain
.endc
.end
