* csa_shaper noise and 1 fC response, template for kisaro predict
.param cload=1p
.param cdet=2p
XDUT in out vdd vss csa_shaper
VDD vdd 0 {vdd}
VSS vss 0 0
CDET in vss {cdet}
CLOAD out vss {cload}
IQ in vss DC 0 AC 1 PULSE(0 0.1u 100n 0.1n 0.1n 9.9n 1)
.end
