* csa_shaper recovery of the CSA output from a charge of 200 fC of either sign
.param cload=1p
XDUT in out vdd vss csa_shaper
VDD vdd 0 {vdd}
VSS vss 0 0
CDET in vss 2p
CLOAD out vss {cload}
* IQ is the detector charge, positive in the signal's direction (out of the input)
IQ in vss PULSE(0 20e-6 100n 0.1n 0.1n 9.9n 1)

.control
* send 200 fC in the signal's direction; take the CSA output before the
* charge, and 100 us and 380 us after its start
tran 10n 380.2u 0 20n
meas tran co_before_v find v(xdut.co) at=99n
meas tran co_100us_pos_v find v(xdut.co) at=100.1u
meas tran co_380us_pos_v find v(xdut.co) at=380.1u
let co_shift_380us_pos_mv = 1e3 * (co_380us_pos_v - co_before_v)
print co_shift_380us_pos_mv

* Keep the level before the charge in a variable, because the next
* transient starts a plot without it.
set before = $&co_before_v

* send 200 fC of the opposite sign
alter @iq[pulse] = [ 0 -20e-6 100n 0.1n 0.1n 9.9n 1 ]
tran 10n 380.2u 0 20n
meas tran co_100us_neg_v find v(xdut.co) at=100.1u
meas tran co_380us_neg_v find v(xdut.co) at=380.1u
let co_shift_380us_neg_mv = 1e3 * (co_380us_neg_v - $before)
print co_shift_380us_neg_mv
.endc
.end
