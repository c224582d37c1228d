# csa_shaper layout for SKY130

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here lib.tcl]
source [file join $here netlist.tcl]

# Rows from the bottom: CSA core, CSA bias, shaper amplifier, resistors,
# reference, MIM capacitors
set rows {
  {csa_m1a csa_m1b csa_m2 csa_t5 csa_t4 csa_t6 csa_k1 csa_c2 csa_c3 csa_c6 csa_cn csa_t8a csa_t8b csa_t8c}
  {csa_m4 csa_m3 csa_t1 csa_t2a csa_t2b csa_t3 csa_t7 csa_c5 csa_c1 csa_c4 csa_cp csa_cb}
  {sh_o1 sh_o2 sh_o5a sh_o5b sh_o7a sh_o7b sh_o3 sh_o4 sh_o6 sh_f sh_fs sh_c3 sh_cr}
  {csa_rl csa_rf csa_rn csa_rp sh_r1 sh_r2 sh_r3 sh_rz sh_rx sh_rg}
  {sh_ra sh_rb1 sh_rb2 bias_rb bias_b1 bias_b2 bias_b3 bias_b4 bias_bn bias_bp bias_s1 bias_s2 bias_s3 bias_s4 bias_s5 bias_s6}
  {csa_cf sh_cd sh_cl sh_cc sh_cx sh_co}
}
# Keep the CSA input and the integrator input away from their outputs,
# because coupling there adds to the feedback capacitors
set order {in vss xsh_ny vdd co vbn xsh_nd vbp xsh_nl}
set labels {co xbias_vptat xbias_st}

# Read the devices from the schematic netlist, then draw
set netlist [file join $root build sky130 csa_shaper.spice]
set out [file join $root build sky130 layout]
file delete [file join $out csa_shaper.gds]
if {[catch {
    lassign [kis::read_netlist $netlist csa_shaper] ports devices
    kis::build csa_shaper $devices $rows $ports \
        -gds [file join $out csa_shaper.gds] \
        -scratch [file join $out scratch] \
        -wide {vdd vss} \
        -labels $labels \
        -order $order
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
