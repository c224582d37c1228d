* resistor cards that the check cannot read: an expression for tc1, no card, and two cards
.lib res_typ
.subckt rppd 1 2 bn w=0.5e-6 l=0.5e-6
.param slope=170e-6
R1 1 2 rppd_plain r={260*l/w}
.model rppd_plain R tc1={slope} tc2=0.4e-6
.ends rppd

.subckt rhigh 1 2 bn w=0.5e-6 l=0.96e-6
R1 1 2 r={1360*l/w} tc1=-2300e-6
.ends rhigh

.subckt rsil 1 2 bn w=0.5e-6 l=0.5e-6
R1 1 2 rsil_plain r={7*l/w}
.model rsil_plain R tc1=3100e-6
.model rsil_other R tc1=3000e-6
.ends rsil
.endl res_typ
