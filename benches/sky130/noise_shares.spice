* csa_shaper output noise of each device over 1 kHz to 1 GHz
.param cload=1p
XDUT in out vdd vss csa_shaper
VDD vdd 0 {vdd}
VSS vss 0 0
CDET in vss 2p
CLOAD out vss {cload}
IQ in vss DC 0 AC 1 PULSE(0 0.1u 100n 0.1n 0.1n 9.9n 1)

.control
* integrate the noise of every device over the band
noise v(out) IQ dec 50 1k 1G 1

* Write the integrated plot to a file for the post script, because each of
* its hundreds of vectors printed into the log would count as a figure.
print all > noise_summary.txt
.endc
.end
