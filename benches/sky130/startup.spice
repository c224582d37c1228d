* csa_shaper power-on from 0 V with a 1 us and a 1 ms supply ramp
XDUT in out vdd vss csa_shaper
VDD vdd 0 PWL(0 0 1u {vdd})
VSS vss 0 0
CDET in vss 2p
CLOAD out vss 1p

* Integrate with gear, because trapezoidal steps of 200 ns during the ramp
* can throw the output node to a false solution far outside the rails
.options method=gear

.control
set wr_singlescale
set wr_vecnames

* ramp in 1 us and hold
tran 10n 1m 0 200n uic
let vptat = v(xdut.xbias.vptat)
let co = v(xdut.co)
let st = v(xdut.xbias.st)
wrdata fast.dat vptat co st
let supply = v(vdd)[length(v(vdd)) - 1]

* ramp in 1 ms and hold
alter @vdd[pwl] = [ 0 0 1m $&supply ]
tran 10n 2m 0 1u uic
let vptat = v(xdut.xbias.vptat)
let co = v(xdut.co)
let st = v(xdut.xbias.st)
wrdata slow.dat vptat co st
.endc
.end
