* csa_shaper output noise and 1 fC response
.param cload=1p
.param cdet=2p
XDUT in out vdd vss csa_shaper
VDD vdd 0 {vdd}
VSS vss 0 0
CDET in vss {cdet}
CLOAD out vss {cload}
IQ in vss DC 0 AC 1 PULSE(0 0.1u 100n 0.1n 0.1n 9.9n 1)

.control
set wr_singlescale
set wr_vecnames

* integrate over the noise band later, from the spectrum
noise v(out) IQ dec 50 1k 1G
setplot previous
wrdata spectrum.dat onoise_spectrum
setplot const

* find the peak per electron from one transient
tran 1n 700n
wrdata q1.dat v(out)
.endc
.end
