* Ideal CSA and CR-RC shaper under ten 20 fC charges every 20 us
IQ in 0 PULSE(0 2u 100n 0.1n 0.1n 9.9n 20u)
XDUT in out ideal_channel

* integrate on 0.1 pF with RF in parallel
.subckt ideal_channel in out
EAMP co 0 0 in 1e6
CF in co 0.1p
RF in co 50meg

* differentiate and integrate (tau = 200 ns)
EBUF buffered 0 co 0 1
CD buffered differentiated 1p
RD differentiated 0 200k
EINT driven 0 differentiated 0 1
RI driven shaped 200k
CI shaped 0 1p

* invert onto a 0.6 V baseline
VBASE base 0 0.6
EOUT out base shaped 0 -1
.ends

.options reltol=1e-6
.control
set wr_singlescale
set wr_vecnames
if $?outdir = 0
  set outdir = .
end

* take RF from ngspice -D
if $?rf = 0
  set rf = 50meg
end
alter @r.xdut.rf[resistance] = $rf

* stop 1 us after the tenth charge
tran 10n 181.1u
wrdata {$outdir}/train.dat v(out) v(xdut.co)
.endc
.end
