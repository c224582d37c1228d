* csa_shaper with a DC input current: gain and CSA output level at -2 to +2 nA
.param cload=1p
XDUT in out vdd vss csa_shaper
VDD vdd 0 {vdd}
VSS vss 0 0
CDET in vss 2p
CLOAD out vss {cload}
* IQ is the detector charge; ILK is a DC current, positive in the signal's
* direction (out of the input)
IQ in vss PULSE(0 2e-6 100n 0.1n 0.1n 9.9n 1)
ILK in vss DC 0

.control
set wr_singlescale
set wr_vecnames

* 20 fC on top of each DC current
alter ilk dc = -2e-9
tran 1n 700n
wrdata lk_m2.dat v(out) v(xdut.co)
alter ilk dc = -1e-9
tran 1n 700n
wrdata lk_m1.dat v(out) v(xdut.co)
alter ilk dc = 0
tran 1n 700n
wrdata lk_0.dat v(out) v(xdut.co)
alter ilk dc = 1e-9
tran 1n 700n
wrdata lk_p1.dat v(out) v(xdut.co)
alter ilk dc = 2e-9
tran 1n 700n
wrdata lk_p2.dat v(out) v(xdut.co)
.endc
.end
