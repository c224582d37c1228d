* csa_shaper loop gain, template for python3 -m kisaro.bench.stb
.param cload=1p
XDUT in out vdd vss csa_shaper
VDD vdd 0 {vdd}
VSS vss 0 0
CDET in vss 2p
CLOAD out vss {cload}
.end
