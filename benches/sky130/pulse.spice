* csa_shaper charge pulses from 0 to 20 fC
.param cload=1p
XDUT in out vdd vss csa_shaper
VDD vdd 0 {vdd}
VSS vss 0 0
CDET in vss 2p
CLOAD out vss {cload}
IQ in vss PULSE(0 0 100n 0.1n 0.1n 9.9n 1)

.control
set wr_singlescale
set wr_vecnames

* run one transient for 1 fC and for each charge in 2 fC steps, keeping the CSA output too
foreach charge 0 1 2 4 6 8 10 12 14 16 18 20
  let amplitude = $charge * 1e-7
  alter @iq[pulse] = [ 0 $&amplitude 100n 0.1n 0.1n 9.9n 1 ]
  tran 1n 700n
  wrdata q{$charge}.dat v(out) v(xdut.co)
end
.endc
.end
