* kisaro test: a device whose model no library defines
M1 d g 0 0 no_such_model W=1u L=1u
Vg g 0 0.5
Vd d 0 0.6
.op
.end
