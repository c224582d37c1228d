* fixture of the small channel
.param cload=1p
XDUT in out vdd vss chan
VDD vdd 0 {vdd}
CDET in vss 2p
CLOAD out vss {cload}
IQ in vss DC 0 AC 1
.end
