* rppd and rhigh as plain ngspice resistors with the kit's sheet resistances and coefficients.
* rppd has its noise switched off (noisy=0), and rhigh's instance line sets the coefficients of
* its card to zero, so the resistor check must reject the noise of one and the drift of the other.
.lib res_typ
.subckt rppd 1 2 bn w=0.5e-6 l=0.5e-6
R1 1 2 rppd_plain r={260*l/w} noisy=0
.model rppd_plain R tc1=170e-6 tc2=0.4e-6
.ends rppd

.subckt rhigh 1 2 bn w=0.5e-6 l=0.96e-6
R1 1 2 rhigh_plain r={1360*l/w} tc1=0 tc2=0
.model rhigh_plain R tc1=-2300e-6 tc2=2.1e-6
.ends rhigh
.endl res_typ
