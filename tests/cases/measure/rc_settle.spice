* Capacitor charged through a resistor from a 1 us supply ramp
VDD vdd 0 PWL(0 0 1u 1.8)
R1 vdd out 100k
C1 out 0 10p

.control
set wr_singlescale
set wr_vecnames
if $?outdir = 0
  set outdir = .
end

* ramp from 0 V and hold for 9 us
tran 10n 10u 0 10n uic
wrdata {$outdir}/settle.dat v(out)
.endc
.end
