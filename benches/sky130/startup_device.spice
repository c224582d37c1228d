* csa_shaper start-up device XK1 with 2 nA of leakage: its current and its charge during 20 fC
.param cload=1p
XDUT in out vdd vss csa_shaper
VDD vdd 0 {vdd}
VSS vss 0 0
CDET in vss 2p
CLOAD out vss {cload}
* IQ is the detector charge; ILK is 2 nA of DC current in the signal's
* direction (out of the input), which lifts the CSA output and the gate of XK1
IQ in vss PULSE(0 2e-6 100n 0.1n 0.1n 9.9n 1)
ILK in vss DC 2e-9

.control
* keep the drain current of XK1
save @m.xdut.xcsa.xk1.msky130_fd_pr__nfet_01v8[id]

* take the operating point from the first step and integrate the rest over
* 2 us, which holds the peak of the CSA output at every corner
tran 1n 2u
let drain = @m.xdut.xcsa.xk1.msky130_fd_pr__nfet_01v8[id]
let excess = integ(drain - drain[0])
let xk1_current_pa = 1e12 * drain[0]
let xk1_charge_fc = 1e15 * excess[length(excess) - 1]
print xk1_current_pa xk1_charge_fc
.endc
.end
