# csa_shaper layout for SKY130

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here lib.tcl]

# Devices of the circuit source, nets flattened as xbias_, xcsa_ and xsh_
set devices {
  {bias_b1  sky130_fd_pr__nfet_01v8_lvt     {w 8 l 2 nf 1} {d vbn g vbn s vss b vss}}
  {bias_b2  sky130_fd_pr__nfet_01v8_lvt     {w 64 l 2 nf 8} {d vbp g vbn s xbias_vptat b vss}}
  {bias_rb1 sky130_fd_pr__res_high_po_0p35  {l 30} {p xbias_vptat m xbias_rb1 b vss}}
  {bias_rb2 sky130_fd_pr__res_high_po_0p35  {l 30} {p xbias_rb1 m xbias_rb2 b vss}}
  {bias_rb3 sky130_fd_pr__res_high_po_0p35  {l 30} {p xbias_rb2 m xbias_rb3 b vss}}
  {bias_rb4 sky130_fd_pr__res_high_po_0p35  {l 30} {p xbias_rb3 m xbias_rb4 b vss}}
  {bias_rb5 sky130_fd_pr__res_high_po_0p35  {l 30} {p xbias_rb4 m vss b vss}}
  {bias_b3  sky130_fd_pr__pfet_01v8_lvt     {w 4 l 4 nf 1} {d vbp g vbp s vdd b vdd}}
  {bias_b4  sky130_fd_pr__pfet_01v8_lvt     {w 4 l 4 nf 1} {d vbn g vbp s vdd b vdd}}
  {bias_bn  sky130_fd_pr__nfet_01v8_lvt     {w 20 l 10 nf 2} {d vss g vbn s vss b vss}}
  {bias_bp  sky130_fd_pr__pfet_01v8_lvt     {w 20 l 10 nf 2} {d vdd g vbp s vdd b vdd}}
  {bias_s1  sky130_fd_pr__nfet_01v8_lvt     {w 1 l 0.5 nf 1} {d vbp g xbias_st s vss b vss}}
  {bias_s2  sky130_fd_pr__nfet_01v8_lvt     {w 8 l 2 nf 1} {d xbias_st g vbn s vss b vss}}
  {bias_s3  sky130_fd_pr__pfet_01v8_lvt     {w 0.42 l 20 nf 1} {d xbias_st g vss s xbias_s1 b vdd}}
  {bias_s4  sky130_fd_pr__pfet_01v8_lvt     {w 0.42 l 20 nf 1} {d xbias_s1 g vss s xbias_s2 b vdd}}
  {bias_s5  sky130_fd_pr__pfet_01v8_lvt     {w 0.42 l 20 nf 1} {d xbias_s2 g vss s xbias_s3 b vdd}}
  {bias_s6  sky130_fd_pr__pfet_01v8_lvt     {w 0.42 l 20 nf 1} {d xbias_s3 g vss s vdd b vdd}}
  {csa_m1a  sky130_fd_pr__nfet_01v8_lvt     {w 100 l 0.25 nf 10} {d xcsa_nd g in s vss b vss}}
  {csa_m1b  sky130_fd_pr__nfet_01v8_lvt     {w 100 l 0.25 nf 10} {d xcsa_nd g in s vss b vss}}
  {csa_m1c  sky130_fd_pr__nfet_01v8_lvt     {w 100 l 0.25 nf 10} {d xcsa_nd g in s vss b vss}}
  {csa_m2   sky130_fd_pr__nfet_01v8_lvt     {w 50 l 0.25 nf 5} {d co g xcsa_vcn s xcsa_nd b vss}}
  {csa_m3   sky130_fd_pr__pfet_01v8_lvt     {w 60 l 0.5 nf 6} {d co g xcsa_vcp s xcsa_np b vdd}}
  {csa_m4   sky130_fd_pr__pfet_01v8_lvt     {w 140 l 2 nf 14} {d xcsa_np g xcsa_vbpc s vdd b vdd}}
  {csa_c5   sky130_fd_pr__pfet_01v8_lvt     {w 3 l 2 nf 1} {d xcsa_vbr g xcsa_vbr s vdd b vdd}}
  {csa_rf1  sky130_fd_pr__res_xhigh_po_0p35 {l 30} {p xcsa_vbr m xcsa_rf1 b vss}}
  {csa_rf2  sky130_fd_pr__res_xhigh_po_0p35 {l 30} {p xcsa_rf1 m xcsa_rf2 b vss}}
  {csa_rf3  sky130_fd_pr__res_xhigh_po_0p35 {l 30} {p xcsa_rf2 m xcsa_rf3 b vss}}
  {csa_rf4  sky130_fd_pr__res_xhigh_po_0p35 {l 30} {p xcsa_rf3 m xcsa_rf4 b vss}}
  {csa_rf5  sky130_fd_pr__res_xhigh_po_0p35 {l 30} {p xcsa_rf4 m xcsa_rf5 b vss}}
  {csa_rf6  sky130_fd_pr__res_xhigh_po_0p35 {l 30} {p xcsa_rf5 m xcsa_rf6 b vss}}
  {csa_rf7  sky130_fd_pr__res_xhigh_po_0p35 {l 30} {p xcsa_rf6 m xcsa_rf7 b vss}}
  {csa_rf8  sky130_fd_pr__res_xhigh_po_0p35 {l 30} {p xcsa_rf7 m xcsa_rf8 b vss}}
  {csa_rf9  sky130_fd_pr__res_xhigh_po_0p35 {l 30} {p xcsa_rf8 m xcsa_rf9 b vss}}
  {csa_rf10 sky130_fd_pr__res_xhigh_po_0p35 {l 30} {p xcsa_rf9 m xcsa_vbpc b vss}}
  {csa_cb   sky130_fd_pr__pfet_01v8_lvt     {w 80 l 10 nf 8} {d vdd g xcsa_vbpc s vdd b vdd}}
  {csa_c6   sky130_fd_pr__nfet_01v8_lvt     {w 16 l 2 nf 2} {d xcsa_vbr g vbn s vss b vss}}
  {csa_c1   sky130_fd_pr__pfet_01v8_lvt     {w 4 l 4 nf 1} {d xcsa_vcnr g vbp s vdd b vdd}}
  {csa_c2   sky130_fd_pr__nfet_01v8_lvt     {w 0.42 l 8 nf 1} {d xcsa_vcnr g xcsa_vcnr s vss b vss}}
  {csa_rn1  sky130_fd_pr__res_xhigh_po_0p35 {l 25} {p xcsa_vcnr m xcsa_rn1 b vss}}
  {csa_rn2  sky130_fd_pr__res_xhigh_po_0p35 {l 25} {p xcsa_rn1 m xcsa_rn2 b vss}}
  {csa_rn3  sky130_fd_pr__res_xhigh_po_0p35 {l 25} {p xcsa_rn2 m xcsa_rn3 b vss}}
  {csa_rn4  sky130_fd_pr__res_xhigh_po_0p35 {l 25} {p xcsa_rn3 m xcsa_vcn b vss}}
  {csa_cn   sky130_fd_pr__nfet_01v8_lvt     {w 20 l 10 nf 2} {d vss g xcsa_vcn s vss b vss}}
  {csa_c3   sky130_fd_pr__nfet_01v8_lvt     {w 8 l 2 nf 1} {d xcsa_vcpr g vbn s vss b vss}}
  {csa_c4   sky130_fd_pr__pfet_01v8_lvt     {w 0.5 l 4 nf 1} {d xcsa_vcpr g xcsa_vcpr s vdd b vdd}}
  {csa_rp1  sky130_fd_pr__res_xhigh_po_0p35 {l 25} {p xcsa_vcpr m xcsa_rp1 b vss}}
  {csa_rp2  sky130_fd_pr__res_xhigh_po_0p35 {l 25} {p xcsa_rp1 m xcsa_rp2 b vss}}
  {csa_rp3  sky130_fd_pr__res_xhigh_po_0p35 {l 25} {p xcsa_rp2 m xcsa_rp3 b vss}}
  {csa_rp4  sky130_fd_pr__res_xhigh_po_0p35 {l 25} {p xcsa_rp3 m xcsa_vcp b vss}}
  {csa_cp   sky130_fd_pr__pfet_01v8_lvt     {w 20 l 10 nf 2} {d vdd g xcsa_vcp s vdd b vdd}}
  {csa_cf   sky130_fd_pr__cap_mim_m3_1      {w 7 l 7} {top in bot co}}
  {csa_d1   sky130_fd_pr__pfet_01v8_lvt     {w 4 l 4 nf 1} {d xcsa_vr g vbp s vdd b vdd}}
  {csa_d2   sky130_fd_pr__nfet_01v8_lvt     {w 4.3 l 0.25 nf 1} {d xcsa_vr g xcsa_vr s vss b vss}}
  {csa_d3   sky130_fd_pr__pfet_01v8_lvt     {w 0.42 l 16 nf 1} {d xcsa_vgf g vbp s vdd b vdd}}
  {csa_dr   sky130_fd_pr__nfet_01v8_lvt     {w 4 l 1 nf 1} {d xcsa_vgf g xcsa_vgf s xcsa_vr b vss}}
  {csa_f1   sky130_fd_pr__nfet_01v8_lvt     {w 0.42 l 3 nf 1} {d in g xcsa_vgf s co b vss}}
  {csa_k1   sky130_fd_pr__nfet_01v8         {w 0.42 l 1 nf 1} {d vdd g co s in b vss}}
  {sh_cd    sky130_fd_pr__cap_mim_m3_1      {w 16 l 16} {top xsh_nd bot co}}
  {sh_r1    sky130_fd_pr__res_xhigh_po_0p35 {l 19.35} {p xsh_nd m xsh_ny b vss}}
  {sh_r21   sky130_fd_pr__res_xhigh_po_0p35 {l 36.8} {p xsh_nl m xsh_r21 b vss}}
  {sh_r22   sky130_fd_pr__res_xhigh_po_0p35 {l 36.8} {p xsh_r21 m xsh_ny b vss}}
  {sh_cl    sky130_fd_pr__cap_mim_m3_1      {w 8 l 8} {top xsh_ny bot xsh_nl}}
  {sh_r3    sky130_fd_pr__res_xhigh_po_0p35 {l 5.83} {p xsh_nl m out b vss}}
  {sh_co    sky130_fd_pr__nfet_01v8_lvt     {w 25 l 5 nf 5} {d vss g out s vss b vss}}
  {sh_ra1   sky130_fd_pr__res_xhigh_po_0p35 {l 27.5} {p vdd m xsh_ra1 b vss}}
  {sh_ra2   sky130_fd_pr__res_xhigh_po_0p35 {l 27.5} {p xsh_ra1 m xsh_vref b vss}}
  {sh_rb1   sky130_fd_pr__res_xhigh_po_0p35 {l 35} {p xsh_vref m xsh_rb1 b vss}}
  {sh_rb2   sky130_fd_pr__res_xhigh_po_0p35 {l 35} {p xsh_rb1 m xsh_rb2 b vss}}
  {sh_rb3   sky130_fd_pr__res_xhigh_po_0p35 {l 35} {p xsh_rb2 m xsh_rb3 b vss}}
  {sh_rb4   sky130_fd_pr__res_xhigh_po_0p35 {l 35} {p xsh_rb3 m xsh_rb4 b vss}}
  {sh_rb5   sky130_fd_pr__res_xhigh_po_0p35 {l 35} {p xsh_rb4 m xsh_rb5 b vss}}
  {sh_rb6   sky130_fd_pr__res_xhigh_po_0p35 {l 35} {p xsh_rb5 m vss b vss}}
  {sh_cr    sky130_fd_pr__nfet_01v8_lvt     {w 40 l 5 nf 8} {d vss g xsh_vref s vss b vss}}
  {sh_o1    sky130_fd_pr__nfet_01v8_lvt     {w 40 l 0.5 nf 8} {d xsh_pm g xsh_ny s xsh_tail b vss}}
  {sh_o2    sky130_fd_pr__nfet_01v8_lvt     {w 40 l 0.5 nf 8} {d xsh_o1 g xsh_vref s xsh_tail b vss}}
  {sh_o3    sky130_fd_pr__pfet_01v8_lvt     {w 16 l 1 nf 4} {d xsh_pm g xsh_pm s vdd b vdd}}
  {sh_o4    sky130_fd_pr__pfet_01v8_lvt     {w 16 l 1 nf 4} {d xsh_o1 g xsh_pm s vdd b vdd}}
  {sh_o5    sky130_fd_pr__nfet_01v8_lvt     {w 100 l 2 nf 10} {d xsh_tail g vbn s vss b vss}}
  {sh_o6    sky130_fd_pr__pfet_01v8_lvt     {w 60 l 1 nf 12} {d xsh_nl g xsh_o1 s vdd b vdd}}
  {sh_o7    sky130_fd_pr__nfet_01v8_lvt     {w 100 l 2 nf 10} {d xsh_nl g vbn s vss b vss}}
  {sh_cc    sky130_fd_pr__cap_mim_m3_1      {w 6 l 6} {top xsh_o1 bot xsh_nl}}
}

# Rows from the bottom: CSA core, CSA bias, CSA filters, amplifier, shaper
# and reference resistors, reference, MIM capacitors
set rows {
  {csa_m1a csa_m1b csa_m1c csa_m2 csa_f1 csa_k1 csa_d2 csa_dr}
  {csa_m4 csa_m3 csa_c5 csa_c6 csa_c1 csa_c2 csa_c3 csa_c4 csa_d1 csa_d3 csa_cn csa_cp}
  {csa_cb csa_rf1 csa_rf2 csa_rf3 csa_rf4 csa_rf5 csa_rf6 csa_rf7 csa_rf8 csa_rf9 csa_rf10 csa_rn1 csa_rn2 csa_rn3 csa_rn4 csa_rp1 csa_rp2 csa_rp3 csa_rp4}
  {sh_o1 sh_o2 sh_o5 sh_o7 sh_o3 sh_o4 sh_o6 sh_co sh_cr}
  {sh_r1 sh_r21 sh_r22 sh_r3 sh_ra1 sh_ra2 sh_rb1 sh_rb2 sh_rb3 sh_rb4 sh_rb5 sh_rb6 bias_rb1 bias_rb2 bias_rb3 bias_rb4 bias_rb5}
  {bias_b1 bias_b2 bias_b3 bias_b4 bias_bn bias_bp bias_s1 bias_s2 bias_s3 bias_s4 bias_s5 bias_s6}
  {csa_cf sh_cd sh_cl sh_cc}
}
set ports {in out vdd vss}

# Keep the CSA input and the integrator input away from their outputs,
# because coupling there adds to the feedback capacitors
set out [file join $root build sky130 layout]
kis::build csa_shaper $devices $rows $ports \
    -gds [file join $out csa_shaper.gds] \
    -scratch [file join $out scratch] \
    -wide {vdd vss} \
    -labels {co xbias_vptat xbias_st} \
    -order {in vss xsh_ny vdd co vbn xsh_nd vbp xsh_nl}
quit -noprompt
