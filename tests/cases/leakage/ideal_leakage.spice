* Ideal CSA and CR-RC shaper under DC input currents
IQ in 0 DC 0 AC 1 PULSE(0 2u 100n 0.1n 0.1n 9.9n 1)
ILEAK in 0 DC 0
XDUT in out ideal_channel

* integrate on 0.1 pF with 50 MOhm in parallel (tau_f = 5 us)
.subckt ideal_channel in out
EAMP co 0 0 in 1e6
CF in co 0.1p
RF in co 50meg

* differentiate and integrate without noise (tau = 200 ns)
EBUF buffered 0 co 0 1
CD buffered differentiated 1p
RD differentiated 0 200k noisy=0
EINT driven 0 differentiated 0 1
RI driven shaped 200k noisy=0
CI shaped 0 1p

* invert onto a 0.6 V baseline
VBASE base 0 0.6
EOUT out base shaped 0 -1
.ends

.options temp=27 reltol=1e-6
.control
set wr_singlescale
set wr_vecnames
if $?outdir = 0
  set outdir = .
end

* run one 20 fC pulse for each DC input current from -2 to 2 nA
let current = -2
foreach name m2 m1 0 p1 p2
  let amperes = current * 1e-9
  alter @ileak[dc] = $&amperes
  tran 1n 700n
  wrdata {$outdir}/lk_{$name}.dat v(out) v(xdut.co)
  let current = current + 1
end

* follow a 1 fC pulse for 40 us without DC current
alter @ileak[dc] = 0
alter @iq[pulse] = [ 0 0.1u 100n 0.1n 0.1n 9.9n 1 ]
tran 10n 40u
wrdata {$outdir}/decay.dat v(out) v(xdut.co)

* write the noise spectrum and the 1 fC response at 1 nA
alter @ileak[dc] = 1n
noise v(out) iq dec 50 1k 1G
setplot previous
wrdata {$outdir}/spectrum_1na.dat onoise_spectrum inoise_spectrum
setplot const
tran 1n 700n
wrdata {$outdir}/q1_1na.dat v(out)
.endc
.end
