* csa_shaper 10 fC pulse into output loads of 0.2, 1 and 2 pF
.param cload=1p
XDUT in out vdd vss csa_shaper
VDD vdd 0 {vdd}
VSS vss 0 0
CDET in vss 2p
CLOAD out vss {cload}
IQ in vss PULSE(0 1e-6 100n 0.1n 0.1n 9.9n 1)

.control
set wr_singlescale
set wr_vecnames

* the same 10 fC charge with each load; the deck's own cload is replaced
alter CLOAD = 0.2p
tran 0.2n 700n
wrdata load_0p2.dat v(out)
alter CLOAD = 1p
tran 0.2n 700n
wrdata load_1.dat v(out)
alter CLOAD = 2p
tran 0.2n 700n
wrdata load_2.dat v(out)
.endc
.end
