* csa_shaper mismatch sample, pulse and noise
.param cload=1p
XDUT in out vdd vss csa_shaper
VDD vdd 0 {vdd}
VSS vss 0 0
CDET in vss 2p
CLOAD out vss {cload}
IQ in vss DC 0 AC 1 PULSE(0 0 100n 0.1n 0.1n 9.9n 1)

.control
set wr_singlescale
set wr_vecnames

* fit the gain over 0, 10 and 20 fC
let charge = 0
while charge <= 20
  let amplitude = charge * 1e-7
  alter @iq[pulse] = [ 0 $&amplitude 100n 0.1n 0.1n 9.9n 1 ]
  tran 1n 700n
  set name = "$&charge"
  wrdata q{$name}.dat v(out)
  let charge = charge + 10
end

* measure the noise and the 1 fC peak
alter @iq[pulse] = [ 0 0.1u 100n 0.1n 0.1n 9.9n 1 ]
tran 1n 700n
wrdata q1.dat v(out)
noise v(out) IQ dec 50 1k 1G
setplot previous
wrdata spectrum.dat onoise_spectrum
.endc
.end
