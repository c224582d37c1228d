* csa_shaper branch currents and CSA node levels at the operating point
.param cload=1p
XDUT in out vdd vss csa_shaper
VDD vdd 0 {vdd}
VSS vss 0 0
CDET in vss 2p
CLOAD out vss {cload}

.control
op

* PSP gives a PMOS drain current with the sign of its drain voltage
let reference_ua = @n.xdut.xbias.xb1.nsg13_lv_nmos[ids] * 1e6
let input_ua = (@n.xdut.xcsa.xm1a.nsg13_lv_nmos[ids] + @n.xdut.xcsa.xm1b.nsg13_lv_nmos[ids] + @n.xdut.xcsa.xm1c.nsg13_lv_nmos[ids]) * 1e6
let load_ua = abs(@n.xdut.xcsa.xm4.nsg13_lv_pmos[ids]) * 1e6
let feedback_tail_na = abs(@n.xdut.xcsa.xt3.nsg13_lv_pmos[ids]) * 1e9
let amplifier_tail_ua = (@n.xdut.xsh.xo5a.nsg13_lv_nmos[ids] + @n.xdut.xsh.xo5b.nsg13_lv_nmos[ids]) * 1e6
let amplifier_sink_ua = (@n.xdut.xsh.xo7a.nsg13_lv_nmos[ids] + @n.xdut.xsh.xo7b.nsg13_lv_nmos[ids]) * 1e6
let buffer_ua = @n.xdut.xsh.xfs.nsg13_lv_nmos[ids] * 1e6
let nd_v = v(xdut.xcsa.nd)
let vcn_v = v(xdut.xcsa.vcn)
let np_v = v(xdut.xcsa.np)
let co_v = v(xdut.co)
let vfb_v = v(xdut.vfb)
print reference_ua input_ua load_ua feedback_tail_na amplifier_tail_ua amplifier_sink_ua buffer_ua nd_v vcn_v np_v co_v vfb_v
.endc
.end
