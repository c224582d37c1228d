* csa_shaper power-on from 0 V with a 1 us and a 1 ms supply ramp, and from a held-off bias
.param cload=1p
XDUT in out vdd vss csa_shaper
VDD vdd 0 PWL(0 0 1u {vdd})
VSS vss 0 0
CDET in vss 2p
CLOAD out vss {cload}

* Hold the bias in its zero-current state, vbn at vss and vbp at vdd, while
* VHOLD is high. The supply ramps themselves couple charge into vbn through
* the output buffer's capacitor XCX, so only a bias held off with the supply
* already up shows whether the start-up circuit alone can start it.
VHOLD hold 0 PWL(0 0 1 0)
SHN xdut.vbn vss hold 0 hold_switch
SHP xdut.vbp vdd hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15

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
set supply_volts = "$&supply"

* ramp in 1 ms and hold
alter @vdd[pwl] = [ 0 0 1m $&supply ]
tran 10n 2m 0 1u uic
let vptat = v(xdut.xbias.vptat)
let co = v(xdut.co)
let st = v(xdut.xbias.st)
wrdata slow.dat vptat co st

* supply up at once, bias held off for 200 us, then released
alter @vdd[pwl] = [ 0 $supply_volts 2m $supply_volts ]
alter @vhold[pwl] = [ 0 1 200u 1 201u 0 ]
tran 10n 1.2m 0 1u uic
let vptat = v(xdut.xbias.vptat)
let co = v(xdut.co)
let st = v(xdut.xbias.st)
wrdata dormant.dat vptat co st
.endc
.end
