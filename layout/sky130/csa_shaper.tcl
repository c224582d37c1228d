# csa_shaper layout for SKY130

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here lib.tcl]

# Devices of the schematics, nets flattened as xbias_, xcsa_ and xsh_
set devices {
  {bias_b1  sky130_fd_pr__nfet_01v8_lvt     {w 8 l 2 nf 1} {d vbn g vbn s vss b vss}}
  {bias_b2  sky130_fd_pr__nfet_01v8_lvt     {w 64 l 2 nf 8} {d vbp g vbn s xbias_vptat b vss}}
  {bias_rb  sky130_fd_pr__res_high_po_0p35  {l 150} {p xbias_vptat m vss b vss}}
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
  {csa_m1a  sky130_fd_pr__nfet_01v8_lvt     {w 60 l 0.25 nf 6} {d xcsa_nd g in s vss b vss}}
  {csa_m1b  sky130_fd_pr__nfet_01v8_lvt     {w 60 l 0.25 nf 6} {d xcsa_nd g in s vss b vss}}
  {csa_rl   sky130_fd_pr__res_high_po_0p69  {l 70} {p vdd m xcsa_nd b vss}}
  {csa_m2   sky130_fd_pr__nfet_01v8_lvt     {w 20 l 0.25 nf 2} {d co g xcsa_vcn s xcsa_nd b vss}}
  {csa_m3   sky130_fd_pr__pfet_01v8_lvt     {w 12 l 0.5 nf 2} {d co g xcsa_vcp s xcsa_np b vdd}}
  {csa_m4   sky130_fd_pr__pfet_01v8_lvt     {w 45 l 2 nf 5} {d xcsa_np g xcsa_vbpc s vdd b vdd}}
  {csa_c5   sky130_fd_pr__pfet_01v8_lvt     {w 12 l 2 nf 2} {d xcsa_vbr g xcsa_vbr s vdd b vdd}}
  {csa_c6   sky130_fd_pr__nfet_01v8_lvt     {w 16 l 2 nf 2} {d xcsa_vbr g vbn s vss b vss}}
  {csa_rf   sky130_fd_pr__res_high_po_0p35  {l 800} {p xcsa_vbr m xcsa_vbpc b vss}}
  {csa_cb   sky130_fd_pr__pfet_01v8_lvt     {w 100 l 12 nf 10} {d vdd g xcsa_vbpc s vdd b vdd}}
  {csa_c1   sky130_fd_pr__pfet_01v8_lvt     {w 4 l 4 nf 1} {d xcsa_vcnr g vbp s vdd b vdd}}
  {csa_c2   sky130_fd_pr__nfet_01v8_lvt     {w 0.42 l 8 nf 1} {d xcsa_vcnr g xcsa_vcnr s vss b vss}}
  {csa_rn   sky130_fd_pr__res_high_po_0p35  {l 300} {p xcsa_vcnr m xcsa_vcn b vss}}
  {csa_cn   sky130_fd_pr__nfet_01v8_lvt     {w 40 l 10 nf 4} {d vss g xcsa_vcn s vss b vss}}
  {csa_c3   sky130_fd_pr__nfet_01v8_lvt     {w 8 l 2 nf 1} {d xcsa_vcpr g vbn s vss b vss}}
  {csa_c4   sky130_fd_pr__pfet_01v8_lvt     {w 2 l 4 nf 1} {d xcsa_vcpr g xcsa_vcpr s vdd b vdd}}
  {csa_rp   sky130_fd_pr__res_high_po_0p35  {l 100} {p xcsa_vcpr m xcsa_vcp b vss}}
  {csa_cp   sky130_fd_pr__pfet_01v8_lvt     {w 20 l 10 nf 2} {d vdd g xcsa_vcp s vdd b vdd}}
  {csa_cf   sky130_fd_pr__cap_mim_m3_1      {w 7.5 l 7.5} {top in bot co}}
  {csa_k1   sky130_fd_pr__nfet_01v8         {w 0.42 l 16 nf 1} {d vdd g co s in b vss}}
  {csa_t1   sky130_fd_pr__pfet_01v8_lvt     {w 6 l 2 nf 6} {d in g vfb s xcsa_fp b vdd}}
  {csa_t2a  sky130_fd_pr__pfet_01v8_lvt     {w 1 l 2 nf 1} {d xcsa_ng g co s xcsa_fp b vdd}}
  {csa_t2b  sky130_fd_pr__pfet_01v8_lvt     {w 5 l 2 nf 5} {d vss g co s xcsa_fp b vdd}}
  {csa_t3   sky130_fd_pr__pfet_01v8_lvt     {w 1 l 8 nf 1} {d xcsa_fp g xcsa_vtp s vdd b vdd}}
  {csa_t7   sky130_fd_pr__pfet_01v8_lvt     {w 1 l 8 nf 1} {d xcsa_vtp g xcsa_vtp s vdd b vdd}}
  {csa_t8a  sky130_fd_pr__nfet_01v8_lvt     {w 1 l 16 nf 1} {d xcsa_vtp g vbn s xcsa_t1 b vss}}
  {csa_t8b  sky130_fd_pr__nfet_01v8_lvt     {w 1 l 16 nf 1} {d xcsa_t1 g vbn s xcsa_t2 b vss}}
  {csa_t8c  sky130_fd_pr__nfet_01v8_lvt     {w 1 l 16 nf 1} {d xcsa_t2 g vbn s vss b vss}}
  {csa_t4   sky130_fd_pr__nfet_01v8_lvt     {w 0.5 l 10 nf 1} {d xcsa_ng g xcsa_ng s vss b vss}}
  {csa_t5   sky130_fd_pr__nfet_01v8_lvt     {w 3 l 10 nf 3} {d in g xcsa_ng s vss b vss}}
  {csa_t6   sky130_fd_pr__nfet_01v8_lvt     {w 10 l 10 nf 1} {d vss g xcsa_ng s vss b vss}}
  {sh_cd    sky130_fd_pr__cap_mim_m3_1      {w 22 l 22} {top xsh_nd bot co}}
  {sh_r1    sky130_fd_pr__res_high_po_0p69  {l 158} {p xsh_nd m xsh_ny b vss}}
  {sh_r2    sky130_fd_pr__res_high_po_0p35  {l 321} {p xsh_ny m xsh_nl b vss}}
  {sh_cl    sky130_fd_pr__cap_mim_m3_1      {w 4 l 4} {top xsh_ny bot xsh_nl}}
  {sh_o1    sky130_fd_pr__nfet_01v8_lvt     {w 10 l 1 nf 2} {d xsh_pm g xsh_ny s xsh_tail b vss}}
  {sh_o2    sky130_fd_pr__nfet_01v8_lvt     {w 10 l 1 nf 2} {d xsh_o1 g xsh_vref s xsh_tail b vss}}
  {sh_o3    sky130_fd_pr__pfet_01v8_lvt     {w 16 l 1 nf 2} {d xsh_pm g xsh_pm s vdd b vdd}}
  {sh_o4    sky130_fd_pr__pfet_01v8_lvt     {w 16 l 1 nf 2} {d xsh_o1 g xsh_pm s vdd b vdd}}
  {sh_o5a   sky130_fd_pr__nfet_01v8_lvt     {w 54 l 2 nf 6} {d xsh_tail g vbn s vss b vss}}
  {sh_o5b   sky130_fd_pr__nfet_01v8_lvt     {w 54 l 2 nf 6} {d xsh_tail g vbn s vss b vss}}
  {sh_o6    sky130_fd_pr__pfet_01v8_lvt     {w 32 l 1 nf 4} {d xsh_nl g xsh_o1 s vdd b vdd}}
  {sh_o7a   sky130_fd_pr__nfet_01v8_lvt     {w 54 l 2 nf 6} {d xsh_nl g vbn s vss b vss}}
  {sh_o7b   sky130_fd_pr__nfet_01v8_lvt     {w 54 l 2 nf 6} {d xsh_nl g vbn s vss b vss}}
  {sh_cc    sky130_fd_pr__cap_mim_m3_1      {w 9 l 9} {top xsh_o1 bot xsh_ncc}}
  {sh_rz    sky130_fd_pr__res_high_po_1p41  {l 40} {p xsh_ncc m xsh_nl b vss}}
  {sh_r3    sky130_fd_pr__res_high_po_0p69  {l 269} {p xsh_nl m xsh_n3 b vss}}
  {sh_c3    sky130_fd_pr__nfet_01v8_lvt     {w 8 l 5 nf 1} {d vss g xsh_n3 s vss b vss}}
  {sh_f     sky130_fd_pr__nfet_01v8_lvt     {w 60 l 0.5 nf 6} {d vdd g xsh_n3 s xsh_n4 b vss}}
  {sh_fs    sky130_fd_pr__nfet_01v8_lvt     {w 72 l 2 nf 8} {d xsh_n4 g vbn s vss b vss}}
  {sh_r4    sky130_fd_pr__res_high_po_1p41  {l 196} {p xsh_n4 m out b vss}}
  {sh_ra    sky130_fd_pr__res_high_po_0p35  {l 220} {p vdd m xsh_vref b vss}}
  {sh_rb1   sky130_fd_pr__res_high_po_0p35  {l 350} {p xsh_vref m vfb b vss}}
  {sh_rb2   sky130_fd_pr__res_high_po_0p35  {l 430} {p vfb m vss b vss}}
  {sh_cr    sky130_fd_pr__nfet_01v8_lvt     {w 100 l 6.5 nf 10} {d vss g xsh_vref s vss b vss}}
}

# Rows from the bottom: CSA core, CSA bias, shaper amplifier, resistors,
# reference, MIM capacitors
set rows {
  {csa_m1a csa_m1b csa_m2 csa_t5 csa_t4 csa_t6 csa_k1 csa_c2 csa_c3 csa_c6 csa_cn csa_t8a csa_t8b csa_t8c}
  {csa_m4 csa_m3 csa_t1 csa_t2a csa_t2b csa_t3 csa_t7 csa_c5 csa_c1 csa_c4 csa_cp csa_cb}
  {sh_o1 sh_o2 sh_o5a sh_o5b sh_o7a sh_o7b sh_o3 sh_o4 sh_o6 sh_f sh_fs sh_c3 sh_cr}
  {csa_rl csa_rf csa_rn csa_rp sh_r1 sh_r2 sh_r3 sh_r4 sh_rz}
  {sh_ra sh_rb1 sh_rb2 bias_rb bias_b1 bias_b2 bias_b3 bias_b4 bias_bn bias_bp bias_s1 bias_s2 bias_s3 bias_s4 bias_s5 bias_s6}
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
