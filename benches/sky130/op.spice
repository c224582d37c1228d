* csa_shaper operating point
.param cload=1p
XDUT in out vdd vss csa_shaper
VDD vdd 0 {vdd}
VSS vss 0 0
CDET in vss 2p
CLOAD out vss {cload}

.control
op
let power_uw = -v(vdd) * i(vdd) * 1e6
let vin_v = v(in)
let csa_v = v(xdut.co)
let out_v = v(out)
print power_uw vin_v csa_v out_v
.endc
.end
