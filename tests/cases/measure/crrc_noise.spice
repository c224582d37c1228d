* Parallel resistor noise through an ideal CR-RC shaper
IQ 0 in DC 0 AC 1 PULSE(0 0.1u 100n 0.1n 0.1n 9.9n 1)
CIN in 0 1p
RP in 0 100meg

* differentiate without noise
EBUF1 buffered 0 in 0 1
CD buffered differentiated 1p
RD differentiated 0 40k noisy=0

* integrate without noise
EBUF2 driven 0 differentiated 0 1
RI driven out 40k noisy=0
CI out 0 1p

.options temp=27
.control
set wr_singlescale
set wr_vecnames
if $?outdir = 0
  set outdir = .
end

* write the output noise spectrum
noise v(out) iq dec 50 1k 1G
setplot noise1
wrdata {$outdir}/spectrum.dat onoise_spectrum
setplot const

* write the 1 fC response
tran 1n 700n
wrdata {$outdir}/q1.dat v(out)
.endc
.end
