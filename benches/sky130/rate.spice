* csa_shaper with ten 20 fC charges at 50 kHz, or at the period given
.param cload=1p
.param period=20u
XDUT in out vdd vss csa_shaper
VDD vdd 0 {vdd}
VSS vss 0 0
CDET in vss 2p
CLOAD out vss {cload}
* one 20 fC charge each period from 100 ns; the record stops 1 us after the tenth
IQ in vss PULSE(0 2e-6 100n 0.1n 0.1n 9.9n {period})
.csparam period={period}

.control
set wr_singlescale
set wr_vecnames
let stop = 9 * period + 1.1u
tran 5n $&stop 0 5n
wrdata train.dat v(out) v(xdut.co)
.endc
.end
