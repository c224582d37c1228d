* csa_shaper feedback: decay of the CSA output after 1 fC, and the output
.param cload=1p
* noise with 1 nA of DC input current
XDUT in out vdd vss csa_shaper
VDD vdd 0 {vdd}
VSS vss 0 0
CDET in vss 2p
CLOAD out vss {cload}
* IQ is the detector charge; ILK is a DC current, positive in the signal's
* direction (out of the input)
IQ in vss DC 0 AC 1 PULSE(0 0.1e-6 100n 0.1n 0.1n 9.9n 1)
ILK in vss DC 0

.control
set wr_singlescale
set wr_vecnames

* decay of the CSA output after 1 fC, no DC current
tran 5n 40u 0 5n
wrdata decay.dat v(out) v(xdut.co)

* output noise and the 1 fC response at +1 nA; the shot noise of the
* current itself is added from the transfer function in the post script
alter ilk dc = 1e-9
noise v(out) IQ dec 50 1k 1G
setplot previous
wrdata spectrum_1na.dat onoise_spectrum inoise_spectrum
setplot const
tran 1n 700n
wrdata q1_1na.dat v(out)
.endc
.end
