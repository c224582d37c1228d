* SG13G2 loop fixture
VDD vdd 0 1.2
XDUT vdd sg_loop
.end
