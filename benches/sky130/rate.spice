* csa_shaper with ten 20 fC charges at 50 kHz
.param cload=1p
XDUT in out vdd vss csa_shaper
VDD vdd 0 {vdd}
VSS vss 0 0
CDET in vss 2p
CLOAD out vss {cload}
* one 20 fC charge every 20 us from 100 ns; the record stops 1 us after the tenth
IQ in vss PULSE(0 2e-6 100n 0.1n 0.1n 9.9n 20u)

.control
set wr_singlescale
set wr_vecnames
tran 5n 181.1u 0 5n
wrdata train.dat v(out) v(xdut.co)
.endc
.end
