# Layout library demo with every device kind the library draws

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here lib.tcl]

set top kis_demo
set devices {
  {m1  sky130_fd_pr__nfet_01v8_lvt     {w 100 l 0.5 nf 10}  {d x1 g in s vss b vss}}
  {m2  sky130_fd_pr__nfet_01v8_lvt     {w 0.42 l 0.15 nf 1} {d out g x2 s vss b vss}}
  {m3  sky130_fd_pr__nfet_01v8_lvt     {w 4 l 20 nf 2}      {d x3 g x3 s vss b vss}}
  {m4  sky130_fd_pr__nfet_01v8_lvt     {w 0.42 l 8 nf 1}    {d x2 g x3 s vss b vss}}
  {m5  sky130_fd_pr__nfet_01v8_lvt     {w 4 l 4 nf 2}       {d vss g x1 s vss b vss}}
  {m6  sky130_fd_pr__nfet_01v8_lvt     {w 4 l 0.15 nf 4}    {d out g x1 s x4 b vss}}
  {r1  sky130_fd_pr__res_xhigh_po_0p35 {l 10}               {p x1 m out b vss}}
  {r2  sky130_fd_pr__res_xhigh_po_0p35 {l 150}              {p in m x3 b vss}}
  {r3  sky130_fd_pr__res_high_po_0p35  {l 10}               {p x4 m vss b vss}}
  {r4  sky130_fd_pr__res_high_po_0p35  {l 150}              {p x2 m out b vss}}
  {m7  sky130_fd_pr__pfet_01v8_lvt     {w 100 l 0.35 nf 10} {d x1 g x5 s vdd b vdd}}
  {m8  sky130_fd_pr__pfet_01v8_lvt     {w 0.42 l 0.35 nf 1} {d x5 g x5 s vdd b vdd}}
  {m9  sky130_fd_pr__pfet_01v8_lvt     {w 4 l 20 nf 2}      {d out g x2 s vdd b vdd}}
  {m10 sky130_fd_pr__pfet_01v8_lvt     {w 0.42 l 8 nf 1}    {d x4 g out s vdd b vdd}}
  {m11 sky130_fd_pr__pfet_01v8_lvt     {w 4 l 4 nf 2}       {d vdd g x5 s vdd b vdd}}
  {c1  sky130_fd_pr__cap_var_lvt       {w 5 l 5 nf 2}       {g x1 nw out b vss}}
  {c2  sky130_fd_pr__cap_var_lvt       {w 4 l 0.5 nf 4}     {g in nw x5 b vss}}
  {c3  sky130_fd_pr__cap_mim_m3_1      {w 4 l 4}            {top in bot x1}}
  {c4  sky130_fd_pr__cap_mim_m3_1      {w 27 l 27}          {top out bot x2}}
}
set rows {
  {m1 m2 m3 m4 m5 m6}
  {r1 r2 r3 r4}
  {m7 m8 m9 m10 m11}
  {c1 c2 c3 c4}
}
set ports {in out vdd vss}

set out [file join $root build layout_sky130]
kis::build $top $devices $rows $ports \
    -gds [file join $out $top.gds] \
    -magdir [file join $out mag] \
    -spice [file join $out $top.ref.spice] \
    -scratch /tmp/kis_layout_scratch/$top \
    -wide {vdd vss}
quit -noprompt
