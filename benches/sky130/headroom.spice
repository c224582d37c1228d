* csa_shaper headroom of the CSA cascodes and load during 20 fC at -2, 0 and +2 nA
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
* keep the saturation figures of the three devices
save @m.xdut.xcsa.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcsa.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xcsa.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcsa.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* send 20 fC on top of each DC current
compose currents values -2e-9 0 2e-9
let index = 0
foreach label m2na 0na p2na
  let current = currents[index]
  alter ilk dc = $&current

  * Run for 2 us, because the CSA output peaks as late as 1.1 us (ss_cold
  * at +2 nA), well after the shaper's record of the other benches ends.
  tran 1n 2u

  * ngspice gives vds and vdsat of a PMOS in the device's own sign, both
  * positive in saturation, so vds - vdsat is the margin of either type.
  let xm2_margin_{$label}_mv = 1e3 * vecmin(@m.xdut.xcsa.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcsa.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let xm3_margin_{$label}_mv = 1e3 * vecmin(@m.xdut.xcsa.xm3.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcsa.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let xm4_margin_{$label}_mv = 1e3 * vecmin(@m.xdut.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xcsa.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  print xm2_margin_{$label}_mv xm3_margin_{$label}_mv xm4_margin_{$label}_mv
  let index = index + 1
end
.endc
.end
