* Charge pulses from 0 to 20 fC through an ideal CR-RC shaper
IQ 0 in PULSE(0 0 100n 0.1n 0.1n 9.9n 1)
CIN in 0 1p

* Leak the input through 1 GOhm so that the operating point solves.
* Its 1 ms time constant is far longer than the shaper's 40 ns.
RLEAK in 0 1g

* differentiate
EBUF1 buffered 0 in 0 1
CD buffered differentiated 1p
RD differentiated 0 40k

* integrate
EBUF2 driven 0 differentiated 0 1
RI driven shaped 40k
CI shaped 0 1p

* output sense and square-law bend
VSENSE sense 0 1
VBEND bend 0 0
BOUT out 0 V = v(sense) * (v(shaped) + v(bend) * v(shaped) * v(shaped))

.control
set wr_singlescale
set wr_vecnames

* take the output folder, sense and bend from ngspice -D
if $?outdir = 0
  set outdir = .
end
if $?sense = 0
  set sense = 1
end
if $?bend = 0
  set bend = 0
end
alter vsense dc = $sense
alter vbend dc = $bend

* run one transient for each charge in 2 fC steps
let charge = 0
while charge <= 20
  let amplitude = charge * 1e-7
  alter @iq[pulse] = [ 0 $&amplitude 100n 0.1n 0.1n 9.9n 1 ]
  tran 1n 700n
  set name = "$&charge"
  wrdata {$outdir}/q{$name}.dat v(out)
  let charge = charge + 2
end
.endc
.end
