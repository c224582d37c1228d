* Thermal noise of a resistor into a capacitor to ground
VIN in 0 DC 0 AC 1
R1 in out 10k
C1 out 0 1p

.options temp=27
.control
set wr_singlescale
set wr_vecnames
if $?outdir = 0
  set outdir = .
end

* write the output noise spectrum
noise v(out) vin dec 50 1k 10G
setplot noise1
wrdata {$outdir}/spectrum.dat onoise_spectrum
.endc
.end
