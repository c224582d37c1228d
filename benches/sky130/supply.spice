* csa_shaper output after a step of the supply, and its 1 fC pulse
.param cload=1p
.param step=1m
XDUT in out vdd vss csa_shaper
VDD vdd supply_step {vdd}
VSTEP supply_step 0 PULSE(0 {step} 100n 1n 1n 1 2)
VSS vss 0 0
CDET in vss 2p
CLOAD out vss {cload}
IQ in vss PULSE(0 0 100n 0.1n 0.1n 9.9n 1)

.control
set wr_singlescale
set wr_vecnames

* the supply steps by {step} at 100 ns and holds
tran 5n 40u 0 5n
wrdata step.dat v(out)

* the same channel without the step, with 1 fC at 100 ns
alter @vstep[pulse] = [ 0 0 100n 1n 1n 1 2 ]
alter @iq[pulse] = [ 0 0.1u 100n 0.1n 0.1n 9.9n 1 ]
tran 1n 700n
wrdata q1.dat v(out)
.endc
.end
