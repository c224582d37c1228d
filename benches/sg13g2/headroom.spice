* csa_shaper headroom of the CSA input device, cascodes and load during 20 fC at -2, 0 and +2 nA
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
* keep the saturation figures of the four devices
save @n.xdut.xcsa.xm1a.nsg13_lv_nmos[vds] @n.xdut.xcsa.xm1a.nsg13_lv_nmos[vdss]
save @n.xdut.xcsa.xm2.nsg13_lv_nmos[vds] @n.xdut.xcsa.xm2.nsg13_lv_nmos[vdss]
save @n.xdut.xcsa.xm3.nsg13_lv_pmos[vds] @n.xdut.xcsa.xm3.nsg13_lv_pmos[vdss]
save @n.xdut.xcsa.xm4.nsg13_lv_pmos[vds] @n.xdut.xcsa.xm4.nsg13_lv_pmos[vdss]
save xdut.co xdut.xcsa.nd

* send 20 fC on top of each DC current
compose currents values -2e-9 0 2e-9
let index = 0
foreach label m2na 0na p2na
  let current = currents[index]
  alter ilk dc = $&current

  * run for 2 us, because the CSA output peaks about 1 us after the charge at
  * the slow corners with +2 nA
  tran 1n 2u

  * PSP gives vds and vdss of a PMOS with the sign of its drain voltage, so the
  * PMOS margins are taken from their magnitudes
  let xm1_margin_{$label}_mv = 1e3 * vecmin(@n.xdut.xcsa.xm1a.nsg13_lv_nmos[vds] - @n.xdut.xcsa.xm1a.nsg13_lv_nmos[vdss])
  let xm2_margin_{$label}_mv = 1e3 * vecmin(@n.xdut.xcsa.xm2.nsg13_lv_nmos[vds] - @n.xdut.xcsa.xm2.nsg13_lv_nmos[vdss])
  let xm3_margin_{$label}_mv = 1e3 * vecmin(abs(@n.xdut.xcsa.xm3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcsa.xm3.nsg13_lv_pmos[vdss]))
  let xm4_margin_{$label}_mv = 1e3 * vecmin(abs(@n.xdut.xcsa.xm4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcsa.xm4.nsg13_lv_pmos[vdss]))
  let nd_min_{$label}_v = vecmin(v(xdut.xcsa.nd))
  let co_max_{$label}_v = vecmax(v(xdut.co))
  print xm1_margin_{$label}_mv xm2_margin_{$label}_mv xm3_margin_{$label}_mv xm4_margin_{$label}_mv nd_min_{$label}_v co_max_{$label}_v
  let index = index + 1
end
.endc
.end
