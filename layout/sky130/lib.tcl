# Analog layout library for Magic

namespace eval kis {
    # Internal units: magscale 1 2, 1 unit = 0.005 um (200 per um).
    variable U 200
    variable pitch 140        ;# slot (riser) pitch, 0.70 um
    variable riser_w 76       ;# metal3 riser width, 0.38 um
    variable level_sep 90     ;# centre distance between metal2 levels
    variable dev_gap 400      ;# 2.0 um between device cells in a row
    variable ch_margin 240    ;# 1.2 um between a row and its channel tracks
    variable track_w 100      ;# 0.5 um metal4 track
    variable wide_w 240       ;# 1.2 um metal4 track (wide nets)
    variable wide_pins 4      ;# nets with this many terminals get wide tracks
    variable track_gap 100    ;# 0.5 um between tracks
    variable spine_pitch 240  ;# 1.2 um between spines
    variable spine_x0 -600    ;# first spine 3 um left of the rows
    variable mim_keep 280     ;# 1.4 um: no foreign metal3 this near a MIM
    variable mim_land 300     ;# 1.5 um: MIM top-plate landing from the cap
    variable resseg 25.0      ;# longest resistor segment (um)
    variable scratch /tmp/kis_layout_scratch
    variable drawn {}         ;# rectangles painted in the current cell
}

#----------------------------------------------------------------------
# Small helpers
#----------------------------------------------------------------------

proc kis::um {v} { variable U; return [expr {int(round($v * $U))}] }
proc kis::tum {v} { variable U; return [format %.3f [expr {double($v) / $U}]] }

# Paint LAYER over the rectangle (internal units) in the edit cell.
proc kis::rect {layer x1 y1 x2 y2} {
    variable drawn
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "kis: internal error: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
    lappend drawn [list $x1 $y1 $x2 $y2]
}

# via1 centred at x y (one 0.15 um cut): metal1 0.26 x 0.36 um, long along
# dir1 (h|v); metal2 0.36 x 0.26 um.
proc kis::via1 {x y dir1} {
    rect via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
    if {$dir1 eq "h"} {
        rect m1 [expr {$x-36}] [expr {$y-26}] [expr {$x+36}] [expr {$y+26}]
    } else {
        rect m1 [expr {$x-26}] [expr {$y-36}] [expr {$x+26}] [expr {$y+36}]
    }
    rect m2 [expr {$x-36}] [expr {$y-28}] [expr {$x+36}] [expr {$y+28}]
}

# via2 centred at x y (one 0.2 um cut): metal2 0.38 x 0.28, metal3 0.38 x 0.33.
proc kis::via2 {x y} {
    rect via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
    rect m2 [expr {$x-38}] [expr {$y-28}] [expr {$x+38}] [expr {$y+28}]
    rect m3 [expr {$x-38}] [expr {$y-33}] [expr {$x+38}] [expr {$y+33}]
}

# via3 centred at x y, area 0.32 x h: metal4 grown 1 unit e/w, metal3 as
# wide as a riser (0.38 um: 0.09 um around the 0.2 um cut e/w).
proc kis::via3 {x y {h 64}} {
    set hh [expr {$h / 2}]
    rect via3 [expr {$x-32}] [expr {$y-$hh}] [expr {$x+32}] [expr {$y+$hh}]
    rect m4 [expr {$x-33}] [expr {$y-$hh}] [expr {$x+33}] [expr {$y+$hh}]
    rect m3 [expr {$x-38}] [expr {$y-$hh}] [expr {$x+38}] [expr {$y+$hh}]
}

proc kis::bbox_union {a b} {
    if {$a eq ""} {return $b}
    if {$b eq ""} {return $a}
    lassign $a a1 b1 a2 b2
    lassign $b c1 d1 c2 d2
    return [list [expr {min($a1,$c1)}] [expr {min($b1,$d1)}] \
                [expr {max($a2,$c2)}] [expr {max($b2,$d2)}]]
}

proc kis::bbox_of {rects} {
    set bb ""
    foreach r $rects {set bb [bbox_union $bb $r]}
    return $bb
}

proc kis::grow {r d} {
    lassign $r a b c e
    return [list [expr {$a-$d}] [expr {$b-$d}] [expr {$c+$d}] [expr {$e+$d}]]
}

# Do two rectangles overlap (positive area)?
proc kis::overlap {r s} {
    lassign $r a1 b1 a2 b2
    lassign $s c1 d1 c2 d2
    return [expr {$a1 < $c2 && $c1 < $a2 && $b1 < $d2 && $d1 < $b2}]
}

# Are two rectangles electrically joined (overlap or share an edge)?
proc kis::touch {r s} {
    lassign $r a1 b1 a2 b2
    lassign $s c1 d1 c2 d2
    if {$a1 > $c2 || $c1 > $a2 || $b1 > $d2 || $d1 > $b2} {return 0}
    set ox [expr {min($a2,$c2) - max($a1,$c1)}]
    set oy [expr {min($b2,$d2) - max($b1,$d1)}]
    return [expr {$ox > 0 || $oy > 0}]
}

proc kis::_find {i} {
    upvar par par
    while {$par($i) != $i} {set i $par($i)}
    return $i
}

# Connected components of a list of rectangles: list of {bbox rects}.
proc kis::components {rects} {
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} {set par($i) $i}
    for {set i 0} {$i < $n} {incr i} {
        set ri [lindex $rects $i]
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            if {[touch $ri [lindex $rects $j]]} {
                set a [_find $i]; set b [_find $j]
                if {$a != $b} {set par($a) $b}
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} {
        dict lappend groups [_find $i] [lindex $rects $i]
    }
    set out {}
    dict for {k rs} $groups {lappend out [list [bbox_of $rs] $rs]}
    return $out
}

# Components (from kis::components) that overlap any rectangle of LAYERRECTS.
proc kis::comps_over {comps layerrects} {
    set out {}
    foreach c $comps {
        set hit 0
        foreach r [lindex $c 1] {
            foreach s $layerrects {
                if {[overlap $r $s]} {set hit 1; break}
            }
            if {$hit} break
        }
        if {$hit} {lappend out $c}
    }
    return $out
}

proc kis::cx {bb} {return [expr {([lindex $bb 0] + [lindex $bb 2]) / 2}]}
proc kis::cy {bb} {return [expr {([lindex $bb 1] + [lindex $bb 3]) / 2}]}

proc kis::sort_by_x {comps} {
    return [lsort -integer -command {apply {{a b} {
        expr {[kis::cx [lindex $a 0]] - [kis::cx [lindex $b 0]]}}}} $comps]
}

# Write cells to their files.  A timestamp of 0 lets Magic stamp a cell
# afresh, without its "writing out-of-date timestamp" complaint.
proc kis::write_cells {args} {
    foreach c $args {
        cellname timestamp $c 0
        writeall force $c
    }
}

# Internal units per lambda (sky130A.magicrc: 2).
proc kis::ipl {} {
    lassign [tech lambda] a b
    return [expr {$b / $a}]
}

# The library counts on 0.005 um internal units throughout.
proc kis::check_grid {where} {
    if {abs([magic::i2u 1] - 0.005) > 1e-9} {
        error "kis: $where: Magic's internal grid is [magic::i2u 1] um, not 0.005 um"
    }
}

# Read a .mag file: dict layer -> rects (internal units), plus key "uses" ->
# {cell inst transform}.  Honours the file's magscale.
proc kis::readmag {file} {
    set f [open $file]
    set d [dict create uses {}]
    set layer ""
    set cur {}
    set ms 1
    set ipl [ipl]
    set scale $ipl
    while {[gets $f line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> ma mb]} {
            if {($ma * $ipl) % $mb != 0} {
                error "kis: $file: magscale $ma $mb does not map onto the internal grid"
            }
            set scale [expr {$ma * $ipl / $mb}]
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^string parameters (.*)$} $line -> pv]} {
            dict set d parameters $pv
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            if {$layer ne "checkpaint"} {
                dict lappend d $layer [list [expr {$a*$scale}] [expr {$b*$scale}] \
                                           [expr {$c*$scale}] [expr {$e*$scale}]]
            }
        } elseif {[regexp {^use (\S+) +(\S+)} $line -> cell inst]} {
            set cur [list $cell $inst]
        } elseif {[regexp {^transform (.*)$} $line -> t]} {
            lassign $t ta tb tc td te tf
            dict lappend d uses [list {*}$cur \
                [list $ta $tb [expr {$tc*$scale}] $td $te [expr {$tf*$scale}]]]
        }
    }
    close $f
    return $d
}

proc kis::layer {mag name} {
    if {[dict exists $mag $name]} {return [dict get $mag $name]}
    return {}
}

#----------------------------------------------------------------------
# Device classes
#----------------------------------------------------------------------

proc kis::devclass {type} {
    switch -glob -- $type {
        sky130_fd_pr__nfet_01v8 - sky130_fd_pr__nfet_01v8_lvt {
            return {kind mos terms {d g s b} sd ndiffc ring psubdiffcont sub p}
        }
        sky130_fd_pr__pfet_01v8 - sky130_fd_pr__pfet_01v8_lvt -
        sky130_fd_pr__pfet_01v8_hvt {
            return {kind mos terms {d g s b} sd pdiffc ring nsubdiffcont sub n}
        }
        sky130_fd_pr__cap_var_lvt - sky130_fd_pr__cap_var_hvt {
            return {kind var terms {g nw b} sd nsubdiffcont ring psubdiffcont sub p
                    alias {c0 g c1 nw}}
        }
        sky130_fd_pr__res_xhigh_po_0p35 - sky130_fd_pr__res_high_po_0p35 -
        sky130_fd_pr__res_xhigh_po_0p69 - sky130_fd_pr__res_high_po_0p69 -
        sky130_fd_pr__res_xhigh_po_1p41 - sky130_fd_pr__res_high_po_1p41 {
            return {kind res terms {p m b} ring psubdiffcont sub p alias {1 p 2 m}}
        }
        sky130_fd_pr__cap_mim_m3_1 {
            return {kind mim terms {top bot} alias {c0 top c1 bot 1 top 2 bot}}
        }
    }
    error "kis: device type $type is not supported"
}

# Normalise the terminal->net list of a device; check all are given.
proc kis::terminals {name cls conns} {
    set alias {}
    if {[dict exists $cls alias]} {set alias [dict get $cls alias]}
    if {[llength $conns] % 2} {error "kis: $name: odd terminal list '$conns'"}
    set out [dict create]
    foreach {t n} $conns {
        if {[dict exists $alias $t]} {set t [dict get $alias $t]}
        if {[lsearch [dict get $cls terms] $t] < 0} {
            error "kis: $name: unknown terminal '$t' (expected [dict get $cls terms])"
        }
        if {[dict exists $out $t]} {error "kis: $name: terminal '$t' given twice"}
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $n]} {
            error "kis: $name: net name '$n' is not a plain identifier"
        }
        dict set out $t $n
    }
    foreach t [dict get $cls terms] {
        if {![dict exists $out $t]} {error "kis: $name: terminal '$t' has no net"}
    }
    return $out
}

# Generator parameters of a device, checked.  Returns {genparams nseg lseg}.
proc kis::gen_params {name type kind params} {
    variable resseg
    if {[llength $params] % 2} {error "kis: $name: odd parameter list '$params'"}
    set own {guard topc botc viagt viagb viagl viagr glc grc gtc gbc full_metal
             set_x_to_guard set_y_to_guard snake sub_surround}
    set p [dict create]
    foreach {k v} $params {
        if {$k in $own} {error "kis: $name: parameter '$k' is set by the library"}
        dict set p $k $v
    }
    foreach k {m ny} {
        if {[dict exists $p $k] && [dict get $p $k] != 1} {
            error "kis: $name: $k = [dict get $p $k] is not supported (use 1)"
        }
    }
    set nseg 1
    set lseg ""
    switch $kind {
        mos - var {
            foreach k {w l} {
                if {![dict exists $p $k]} {error "kis: $name: parameter '$k' is required"}
            }
            if {[dict exists $p nx]} {error "kis: $name: nx is not a MOS parameter (use nf)"}
            set nf 1
            if {[dict exists $p nf]} {set nf [dict get $p nf]}
            if {![string is integer -strict $nf] || $nf < 1} {
                error "kis: $name: nf = $nf is not a positive integer"
            }
            set wf [expr {double([dict get $p w]) / $nf}]
            set wmin [expr {$kind eq "var" ? 1.0 : 0.42}]
            if {$wf < $wmin - 1e-9} {
                error "kis: $name: finger width w/nf = $wf um is below $wmin um"
            }
            if {abs($wf * 200 - round($wf * 200)) > 1e-6} {
                error "kis: $name: finger width w/nf = $wf um is off the 5 nm grid"
            }
            dict set p nf $nf
            set extra {guard 1 topc 1 botc 0 viagt 100}
            if {$kind eq "var"} {
                # n-well 0.33 um (not 0.18) around each finger, so that it
                # covers the poly by 0.15 um (varac.5)
                lappend extra sub_surround 0.33
            }
        }
        res {
            if {![dict exists $p l]} {error "kis: $name: parameter 'l' is required"}
            if {[dict exists $p nx]} {
                set nseg [dict get $p nx]
                if {![string is integer -strict $nseg] || $nseg < 1} {
                    error "kis: $name: nx = $nseg is not a positive integer"
                }
            }
            set l [expr {double([dict get $p l])}]
            set lu [expr {round($l * 200)}]
            if {abs($l * 200 - $lu) > 1e-6} {error "kis: $name: l = $l um is off the 5 nm grid"}
            if {![dict exists $p nx]} {
                set nseg [expr {int(ceil($l / $resseg - 1e-9))}]
                while {$lu % $nseg != 0 && $nseg < $lu} {incr nseg}
            }
            if {$lu % $nseg != 0} {
                error "kis: $name: l = $l um does not split into $nseg equal segments on the 5 nm grid"
            }
            set lseg [expr {$lu / $nseg / 200.0}]
            if {$lseg < 0.5} {error "kis: $name: resistor segment $lseg um is below 0.5 um"}
            dict set p l [format %.3f $lseg]
            dict set p nx $nseg
            set extra {guard 1 viagt 100}
        }
        mim {
            foreach k {w l} {
                if {![dict exists $p $k]} {error "kis: $name: parameter '$k' is required"}
            }
            foreach k {nx ny} {
                if {[dict exists $p $k] && [dict get $p $k] != 1} {
                    error "kis: $name: $k = [dict get $p $k] is not supported (one MIM per device)"
                }
            }
            foreach k {w l} {
                set v [dict get $p $k]
                if {$v < 2.0 || $v > 30.0} {
                    error "kis: $name: MIM $k = $v um is outside 2 .. 30 um"
                }
            }
            set extra {}
        }
    }
    return [list [dict merge $p $extra] $nseg $lseg]
}

#----------------------------------------------------------------------
# Slot assignment: each group gets one x for its via2 / riser, all at
# least PITCH apart.  A group is a dict with lo hi (interval where the
# riser may stand without extra metal2) and ext (1 if it may be moved out
# of the interval on a metal2 extension).
#----------------------------------------------------------------------

proc kis::assign_slots {name groups} {
    variable pitch
    set taken {}
    set order {}
    set i 0
    foreach g $groups {
        lappend order [list $i [expr {[dict get $g hi] - [dict get $g lo]}]]
        incr i
    }
    set order [lsort -integer -index 1 $order]
    set slots [lrepeat [llength $groups] {}]
    foreach o $order {
        set i [lindex $o 0]
        set g [lindex $groups $i]
        set lo [expr {int(ceil([dict get $g lo] / 10.0)) * 10}]
        set hi [expr {int(floor([dict get $g hi] / 10.0)) * 10}]
        set mid [expr {(($lo + $hi) / 20) * 10}]
        set cands {}
        for {set x $lo} {$x <= $hi} {incr x 10} {
            lappend cands [list $x [expr {abs($x - $mid)}]]
        }
        set cands [lsort -integer -index 1 $cands]
        set found ""
        foreach c $cands {
            set x [lindex $c 0]
            if {[slot_free $x $taken]} {set found $x; break}
        }
        if {$found eq "" && [dict get $g ext]} {
            for {set d 10} {$d < 20000} {incr d 10} {
                foreach x [list [expr {$hi + $d}] [expr {$lo - $d}]] {
                    if {[slot_free $x $taken]} {set found $x; break}
                }
                if {$found ne ""} break
            }
        }
        if {$found eq ""} {error "kis: $name: no room for the riser of [dict get $g net]"}
        lappend taken $found
        lset slots $i $found
    }
    return $slots
}

proc kis::slot_free {x taken} {
    variable pitch
    foreach t $taken {
        if {abs($x - $t) < $pitch} {return 0}
    }
    return 1
}

#----------------------------------------------------------------------
# Make one device cell: generator instance + finger joins + via2 slots.
# Returns dict: cell bbox pins ({net x ybottom} for each riser) gencell.
#----------------------------------------------------------------------

proc kis::make_device {top name type params conns} {
    variable scratch
    variable drawn
    variable mim_keep
    set cls [devclass $type]
    set kind [dict get $cls kind]
    set tn [terminals $name $cls $conns]
    lassign [gen_params $name $type $kind $params] gp nseg lseg
    set nf 1
    if {[dict exists $gp nf]} {set nf [dict get $gp nf]}

    set cell ${top}_$name
    if {[cellname list exists $cell]} {error "kis: cell $cell exists already"}
    cellname create $cell
    load $cell
    set drawn {}
    box values 0 0 0 0
    if {[catch {magic::gencell sky130::$type x$name -spice {*}$gp} msg]} {
        error "kis: $name: the generator failed: $msg"
    }
    set gcell [instance list celldef x$name]
    if {$gcell eq ""} {error "kis: $name: the generator made no cell"}
    check_grid $name

    # Save both cells to the scratch folder and read the rectangles back.
    file mkdir $scratch
    cellname filepath $gcell $scratch
    cellname filepath $cell $scratch
    write_cells $gcell $cell
    set gmag [readmag $scratch/$gcell.mag]
    set dmag [readmag $scratch/$cell.mag]
    set use [lindex [dict get $dmag uses] 0]
    lassign [lindex $use 2] ta tb tc td te tf
    if {$ta != 1 || $tb != 0 || $td != 0 || $te != 1} {
        error "kis: $name: unexpected generator orientation"
    }
    check_drawn $name $kind $gp $gmag
    # Translate all generator rectangles into device-cell coordinates.
    set L [dict create]
    set all {}
    dict for {ly rs} $gmag {
        if {$ly in {uses parameters}} continue
        set out {}
        foreach r $rs {
            lassign $r a b c e
            lappend out [list [expr {$a+$tc}] [expr {$b+$tf}] [expr {$c+$tc}] [expr {$e+$tf}]]
        }
        dict set L $ly $out
        lappend all {*}$out
    }
    if {[llength [dict get $gmag uses]] > 0} {
        error "kis: $name: the generator made subcells, which the library cannot read"
    }
    set genbb [bbox_of $all]

    set m1 [concat [layer $L metal1] [layer $L viali]]
    set m1comps [components $m1]
    set groups {}
    if {$kind in {mos var}} {
        set groups [mos_join $name $kind $cls $tn $nf $L $m1comps]
        if {$kind eq "var"} {
            var_wells $name $L
        }
    } elseif {$kind eq "res"} {
        set groups [res_join $name $cls $tn $nseg $L $m1comps]
    } elseif {$kind eq "mim"} {
        set groups [mim_join $name $tn $L]
    }

    set slots [assign_slots $name $groups]

    # the metal2 of different groups must be 0.14 um apart
    set m2 {}
    foreach g $groups x $slots {
        set lev [dict get $g level]
        switch [dict get $g style] {
            bar {
                set xs [dict get $g xs]
                lappend m2 [list [expr {min([tcl::mathfunc::min {*}$xs] - 36, $x - 38)}] \
                    [expr {$lev - 28}] [expr {max([tcl::mathfunc::max {*}$xs] + 36, $x + 38)}] \
                    [expr {$lev + 28}]]
            }
            stack {
                set lo [dict get $g lo]; set hi [dict get $g hi]
                set xa [expr {$x < $lo ? $lo : ($x > $hi ? $hi : $x)}]
                lappend m2 [list [expr {min($xa, $x) - 38}] [expr {$lev - 28}] \
                    [expr {max($xa, $x) + 38}] [expr {$lev + 28}]]
            }
        }
    }
    for {set i 0} {$i < [llength $m2]} {incr i} {
        for {set j [expr {$i+1}]} {$j < [llength $m2]} {incr j} {
            if {[overlap [grow [lindex $m2 $i] 14] [grow [lindex $m2 $j] 14]]} {
                error "kis: $name: metal2 of two terminals would be closer than 0.14 um"
            }
        }
    }
    set pins {}
    foreach g $groups x $slots {
        set lev [dict get $g level]
        set net [dict get $g net]
        switch [dict get $g style] {
            bar {
                set xs [dict get $g xs]
                foreach cxp $xs {via1 $cxp $lev v}
                set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 36, $x - 38)}]
                set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 36, $x + 38)}]
                rect m2 $x1 [expr {$lev-28}] $x2 [expr {$lev+28}]
                via2 $x $lev
                lappend pins [list $net $x [expr {$lev - 33}]]
            }
            stack {
                set lo [dict get $g lo]; set hi [dict get $g hi]
                set xa [expr {$x < $lo ? $lo : ($x > $hi ? $hi : $x)}]
                via1 $xa $lev [dict get $g dir]
                if {$xa != $x} {
                    rect m2 [expr {min($xa,$x) - 36}] [expr {$lev-28}] \
                        [expr {max($xa,$x) + 36}] [expr {$lev+28}]
                }
                via2 $x $lev
                lappend pins [list $net $x [expr {$lev - 33}]]
            }
            mimtop {
                # metal4 from the top plate's contact up to the landing, via3
                set yl [dict get $g level]
                rect m4 [expr {$x-50}] [dict get $g top] [expr {$x+50}] [expr {$yl + 50}]
                via3 $x $yl
                rect m3 [expr {$x-42}] [expr {$yl - 40}] [expr {$x+42}] [expr {$yl + 40}]
                lappend pins [list $net $x [expr {$yl - 32}]]
            }
            mimbot {
                # riser straight out of the bottom plate's top edge
                lappend pins [list $net $x [expr {$lev - 40}]]
                rect m3 [expr {$x-38}] [expr {$lev - 40}] [expr {$x+38}] [expr {$lev + 20}]
            }
        }
    }
    set bb [bbox_union $genbb [bbox_of $drawn]]
    foreach p $pins {
        set bb [bbox_union $bb [list [expr {[lindex $p 1]-42}] [lindex $bb 1] \
                                    [expr {[lindex $p 1]+42}] [lindex $bb 3]]]
    }
    if {$kind eq "mim"} {
        # keep foreign metal3 away from the cap (capm.11)
        set bb [bbox_union $bb [grow [bbox_of [layer $L mimcap]] $mim_keep]]
    }
    write_cells $cell
    return [dict create cell $cell bbox $bb pins $pins gencell $gcell]
}

# The generator quietly clamps sizes to its limits (e.g. a pfet_01v8_lvt of
# l < 0.35 um is drawn 0.35 um long): the drawn sizes must be the ones asked.
proc kis::check_drawn {name kind gp gmag} {
    if {![dict exists $gmag parameters]} {
        error "kis: $name: the generated cell has no parameters"
    }
    set drawn [dict get $gmag parameters]
    set want {}
    switch $kind {
        mos - var {
            set nf [dict get $gp nf]
            lappend want w [expr {double([dict get $gp w]) / $nf}] l [dict get $gp l] nf $nf
        }
        res {
            lappend want l [dict get $gp l] nx [dict get $gp nx]
            if {[dict exists $gp w]} {lappend want w [dict get $gp w]}
        }
        mim {lappend want w [dict get $gp w] l [dict get $gp l]}
    }
    foreach {k v} $want {
        if {![dict exists $drawn $k]} {error "kis: $name: the generator did not record $k"}
        set d [dict get $drawn $k]
        if {abs($d - $v) > 1e-6} {
            set lims {}
            foreach lk {wmin wmax lmin lmax} {
                if {[dict exists $drawn $lk]} {lappend lims "$lk [dict get $drawn $lk]"}
            }
            error "kis: $name: asked for $k = $v, the generator drew $d ([join $lims {, }])"
        }
    }
}

# Varactor: check that each n-well covers the poly inside it by 0.15 um
# (varac.5); the generator is asked for it with sub_surround 0.33.
proc kis::var_wells {name L} {
    set polys [concat [layer $L poly] [layer $L polycont] [layer $L varactor] \
                   [layer $L varactorhvt]]
    set wells [components [layer $L nwell]]
    if {[llength $wells] == 0} {error "kis: $name: varactor n-well not found"}
    foreach w $wells {
        set wbb [lindex $w 0]
        set in {}
        foreach p $polys {
            if {[overlap $p $wbb]} {lappend in $p}
        }
        if {$in eq ""} continue
        lassign [grow [bbox_of $in] 30] nx1 ny1 nx2 ny2
        lassign $wbb wx1 wy1 wx2 wy2
        if {$nx1 < $wx1 || $ny1 < $wy1 || $nx2 > $wx2 || $ny2 > $wy2} {
            error "kis: $name: the generator's n-well covers the varactor poly by less than 0.15 um"
        }
    }
}

# MOS and varactor: join gates (metal1 bars), drain / source / well columns
# (metal2 bars), ring.  Returns the slot groups.
proc kis::mos_join {name kind cls tn nf L m1comps} {
    variable level_sep
    set sdc [layer $L [dict get $cls sd]]
    set ringc [layer $L [dict get $cls ring]]
    # ring: the metal1 component over the ring contacts (top side only)
    set ring [comps_over $m1comps $ringc]
    if {[llength $ring] != 1} {error "kis: $name: guard ring metal1 not found"}
    set rbb [lindex $ring 0 0]
    set yR [cy $rbb]
    # ring diffusion bottom (metal may cross it below the device)
    set ringbot [lindex [bbox_of [concat $ringc [layer $L locali]]] 1]

    # diffusion columns: one per S/D contact; metal1 over it from its mcon
    set cols {}
    foreach c $sdc {
        set vs {}
        foreach v [layer $L viali] {
            if {[overlap $v $c]} {lappend vs $v}
        }
        if {$vs eq ""} {error "kis: $name: diffusion contact without mcon"}
        set vbb [bbox_of $vs]
        lassign $vbb vx1 vy1 vx2 vy2
        lappend cols [list [list [expr {$vx1-6}] [expr {$vy1-12}] [expr {$vx2+6}] [expr {$vy2+12}]]]
    }
    set cols [sort_by_x $cols]
    set want [expr {$kind eq "mos" ? $nf + 1 : 2 * $nf}]
    if {[llength $cols] != $want} {
        error "kis: $name: found [llength $cols] diffusion columns, expected $want"
    }
    set cy1 -1000000000; set cy2 1000000000
    foreach c $cols {
        set cy1 [expr {max($cy1, [lindex $c 0 1])}]
        set cy2 [expr {min($cy2, [lindex $c 0 3])}]
    }
    set ymid [expr {($cy1 + $cy2) / 2}]

    # gate contacts, above and below the columns
    set top {}; set bot {}
    foreach c [comps_over $m1comps [layer $L polycont]] {
        if {[comps_over [list $c] $sdc] ne ""} {
            error "kis: $name: a gate contact's metal1 touches a diffusion column"
        }
        if {[cy [lindex $c 0]] > $ymid} {lappend top $c} else {lappend bot $c}
    }
    if {[llength $top] + [llength $bot] != $nf} {
        error "kis: $name: found [expr {[llength $top] + [llength $bot]}] gate contacts, expected $nf"
    }
    set groups {}
    foreach side {top bot} {
        set gs [set $side]
        if {$gs eq ""} continue
        set gbb [bbox_of [lmap c $gs {lindex $c 0}]]
        if {[llength $gs] > 1} {rect m1 {*}$gbb}
        lappend groups [dict create net [dict get $tn g] level [cy $gbb] style stack \
            dir h lo [expr {[lindex $gbb 0] + 36}] hi [expr {[lindex $gbb 2] - 36}] ext 1]
        set yside($side) [cy $gbb]
    }
    lappend groups [dict create net [dict get $tn b] level $yR style stack \
        dir h lo [expr {[lindex $rbb 0] + 100}] hi [expr {[lindex $rbb 2] - 100}] ext 1]

    # which columns belong to which net
    set xs [lmap c $cols {cx [lindex $c 0]}]
    if {$kind eq "var"} {
        set sets [list [list [dict get $tn nw] $xs]]
    } elseif {[dict get $tn d] eq [dict get $tn s]} {
        set sets [list [list [dict get $tn d] $xs]]
    } else {
        set dx {}; set sx {}
        set i 0
        foreach x $xs {
            if {$i % 2 == 0} {lappend dx $x} else {lappend sx $x}
            incr i
        }
        set sets [list [list [dict get $tn d] $dx] [list [dict get $tn s] $sx]]
    }
    set nb [llength $sets]
    # metal2 bar levels: across the columns if they are tall enough, else
    # below the device (column metal1 carried down across the ring)
    set top_lim $cy2
    if {[info exists yside(top)]} {
        set top_lim [expr {min($cy2, $yside(top) - $level_sep)}]
    }
    set inside [expr {$top_lim - 36 - ($nb - 1) * $level_sep >= $cy1 + 36}]
    if {$inside} {
        set l1 [expr {$top_lim - 36}]
        set l1 [expr {min($l1, $cy2 - 36)}]
        set levels [list $l1 [expr {$l1 - $level_sep}]]
    } else {
        if {$bot ne ""} {
            # the generator puts gate contacts on both sides: bars must fit
            # across the columns
            set short [expr {($cy1 + 36) - ($top_lim - 36 - ($nb - 1) * $level_sep)}]
            error "kis: $name: fingers too narrow for l < 0.26 um with nf > 1: w/nf must be\
                   [tum $short] um more (or l >= 0.26 um)"
        }
        set l1 [expr {$ringbot - 60}]
        set levels [list $l1 [expr {$l1 - $level_sep}]]
        # carry every column's metal1 down to its bar
        set i 0
        foreach s $sets {
            set lev [lindex $levels $i]
            foreach c $cols {
                set x [cx [lindex $c 0]]
                if {$x in [lindex $s 1]} {
                    lassign [lindex $c 0] x1 y1 x2 y2
                    rect m1 $x1 [expr {$lev - 36}] $x2 $y1
                }
            }
            incr i
        }
    }
    set i 0
    foreach s $sets {
        lassign $s net sxs
        lappend groups [dict create net $net level [lindex $levels $i] style bar dir v \
            xs $sxs lo [tcl::mathfunc::min {*}$sxs] hi [tcl::mathfunc::max {*}$sxs] ext 1]
        incr i
    }
    return $groups
}

# Resistor: nseg segments joined in series at alternate ends; ends p, m; ring.
proc kis::res_join {name cls tn nseg L m1comps} {
    set ends [comps_over $m1comps [layer $L xpolycontact]]
    if {[llength $ends] != 2 * $nseg} {
        error "kis: $name: found [llength $ends] resistor ends, expected [expr {2 * $nseg}]"
    }
    set ends [sort_by_x $ends]
    set segs {}
    for {set i 0} {$i < $nseg} {incr i} {
        set a [lindex $ends [expr {2*$i}]]
        set b [lindex $ends [expr {2*$i+1}]]
        if {[cy [lindex $a 0]] < [cy [lindex $b 0]]} {
            lappend segs [list [lindex $b 0] [lindex $a 0]]   ;# {top bottom}
        } else {
            lappend segs [list [lindex $a 0] [lindex $b 0]]
        }
        if {abs([cx [lindex $a 0]] - [cx [lindex $b 0]]) > 2} {
            error "kis: $name: resistor ends of segment $i are not in one column"
        }
    }
    # series links: segment i and i+1 at the bottom for even i, top for odd
    for {set i 0} {$i < $nseg - 1} {incr i} {
        set k [expr {$i % 2 == 0 ? 1 : 0}]
        set e1 [lindex $segs $i $k]
        set e2 [lindex $segs [expr {$i+1}] $k]
        set y1 [expr {max([lindex $e1 1], [lindex $e2 1])}]
        set y2 [expr {min([lindex $e1 3], [lindex $e2 3])}]
        if {$y2 - $y1 < 28} {error "kis: $name: resistor ends do not line up"}
        rect m1 [lindex $e1 2] $y1 [lindex $e2 0] $y2
    }
    set groups {}
    set ep [lindex $segs 0 0]
    set em [lindex $segs end [expr {$nseg % 2 == 1 ? 1 : 0}]]
    foreach e [list $ep $em] t {p m} {
        set x [cx $e]
        lappend groups [dict create net [dict get $tn $t] level [cy $e] style stack \
            dir v lo $x hi $x ext 1]
    }
    set ring [comps_over $m1comps [layer $L [dict get $cls ring]]]
    if {[llength $ring] != 1} {error "kis: $name: guard ring metal1 not found"}
    set rbb [lindex $ring 0 0]
    lappend groups [dict create net [dict get $tn b] level [cy $rbb] style stack \
        dir h lo [expr {[lindex $rbb 0] + 100}] hi [expr {[lindex $rbb 2] - 100}] ext 1]
    return $groups
}

# MIM: top plate (metal4 over the cap contact) carried up to a metal3
# landing 1.5 um above the cap; bottom plate (metal3) by a riser from its top
# edge, outside the cap's x range where possible.
proc kis::mim_join {name tn L} {
    variable mim_land
    set plates [components [layer $L metal3]]
    if {[llength $plates] != 1} {error "kis: $name: expected one metal3 plate"}
    set pbb [lindex $plates 0 0]
    set mbb [bbox_of [layer $L mimcapcontact]]
    set cbb [bbox_of [layer $L mimcap]]
    if {$mbb eq "" || $cbb eq ""} {error "kis: $name: no MIM cap found"}
    set yland [expr {[lindex $cbb 3] + $mim_land + 40}]
    set groups {}
    lappend groups [dict create net [dict get $tn top] style mimtop level $yland \
        lo [expr {[lindex $mbb 0] + 60}] hi [expr {[lindex $mbb 2] - 60}] ext 0 \
        top [lindex $mbb 3]]
    lappend groups [dict create net [dict get $tn bot] style mimbot level [lindex $pbb 3] \
        lo [expr {[lindex $pbb 0] + 40}] hi [expr {[lindex $pbb 2] - 40}] ext 0]
    return $groups
}

#----------------------------------------------------------------------
# Reference netlist (xschem style) of the devices.
#----------------------------------------------------------------------

proc kis::write_spice {file top devs placed ports} {
    set f [open $file w]
    puts $f "** kis::build reference netlist for $top (xschem's lvs_format)"
    puts $f ".subckt $top [join $ports]"
    foreach n $placed {
        set d [dict get $devs $n]
        set type [dict get $d type]
        set cls [devclass $type]
        set tn [terminals $n $cls [dict get $d conns]]
        set p [dict get $d params]
        set nets [lmap t [dict get $cls terms] {dict get $tn $t}]
        set inst "X$n"
        switch [dict get $cls kind] {
            mos {
                set nf 1
                if {[dict exists $p nf]} {set nf [dict get $p nf]}
                puts $f "$inst [join $nets] $type L=[dict get $p l] W=[dict get $p w] nf=$nf m=1"
            }
            var {
                puts $f "$inst [join $nets] $type W=[dict get $p w] L=[dict get $p l] m=1"
            }
            res {
                puts $f "$inst [join $nets] $type L=[dict get $p l] mult=1 m=1"
            }
            mim {
                puts $f "$inst [join $nets] $type W=[dict get $p w] L=[dict get $p l] m=1"
            }
        }
    }
    puts $f ".ends"
    puts $f ".end"
    close $f
}

#----------------------------------------------------------------------
# Build the block.
#   kis::build TOP DEVICES ROWS PORTS -gds FILE ?-magdir DIR? ?-wide NETS?
#              ?-scratch DIR? ?-spice FILE? ?-resseg UM?
# Rows are listed bottom to top, devices left to right.  Returns the
# block's bounding box in microns.
#----------------------------------------------------------------------

proc kis::track_width {net npins wide} {
    variable track_w
    variable wide_w
    variable wide_pins
    if {$net in $wide} {return $wide_w}
    if {[dict exists $npins $net] && [dict get $npins $net] >= $wide_pins} {return $wide_w}
    return $track_w
}

# via3 area height on a track of width w
proc kis::track_via_h {w} {
    variable wide_w
    return [expr {$w >= $wide_w ? $w - 40 : 64}]
}

proc kis::build {top devices rows ports args} {
    variable scratch
    variable drawn
    variable dev_gap
    variable ch_margin
    variable wide_w
    variable track_gap
    variable spine_pitch
    variable spine_x0
    variable riser_w
    variable resseg

    set opts [dict create -gds "" -magdir "" -wide {} -scratch $scratch -spice "" \
                  -resseg $resseg -labels {} -order {}]
    if {[llength $args] % 2} {error "kis::build: options must come in pairs"}
    foreach {k v} $args {
        if {![dict exists $opts $k]} {error "kis::build: unknown option $k"}
        dict set opts $k $v
    }
    if {[dict get $opts -gds] eq ""} {error "kis::build: -gds FILE is required"}
    set scratch [dict get $opts -scratch]
    set resseg [dict get $opts -resseg]
    set wide [dict get $opts -wide]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $top]} {error "kis: bad top cell name '$top'"}
    if {[llength $ports] == 0} {error "kis: no ports"}
    if {[llength [lsort -unique $ports]] != [llength $ports]} {error "kis: a port is listed twice"}
    file mkdir $scratch
    units internal
    snap internal
    check_grid build

    # --- devices ---
    set devs [dict create]
    foreach d $devices {
        if {[llength $d] != 4} {error "kis: bad device entry: $d"}
        lassign $d name type params conns
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {error "kis: bad device name '$name'"}
        if {[dict exists $devs $name]} {error "kis: device $name listed twice"}
        dict set devs $name [dict create type $type params $params conns $conns]
    }
    set placed {}
    set unknown {}
    foreach row $rows {
        if {[llength $row] == 0} {error "kis: an empty row"}
        foreach n $row {
            if {$n in $placed} {error "kis: device $n placed twice"}
            lappend placed $n
            if {![dict exists $devs $n]} {lappend unknown $n}
        }
    }
    set unplaced [lmap n [dict keys $devs] {expr {$n in $placed ? [continue] : $n}}]
    set problems {}
    if {[llength $unplaced]} {lappend problems "no place in the rows for [join $unplaced {, }]"}
    if {[llength $unknown]} {lappend problems "placed but not among the devices: [join $unknown {, }]"}
    if {[llength $problems]} {error "kis: [join $problems {; }]"}
    # substrate and well ties, checked before anything is drawn
    set psub {}
    set ntie {}
    foreach n $placed {
        set d [dict get $devs $n]
        set cls [devclass [dict get $d type]]
        set tn [terminals $n $cls [dict get $d conns]]
        if {[dict exists $cls sub]} {
            if {[dict get $cls sub] eq "p"} {
                dict lappend psub [dict get $tn b] $n
            } else {
                dict lappend ntie [dict get $tn b] $n
            }
        }
    }
    if {[dict size $psub] > 1} {
        set txt [join [lmap {k v} $psub {string cat "$k ($v)"}] ", "]
        error "kis: every p-tap guard ring taps the one p substrate, but they are on several nets: $txt"
    }
    dict for {net ds} $ntie {
        if {[dict exists $psub $net]} {
            error "kis: PMOS [join $ds ,]: the n-well tie (b) is on $net, the p substrate's net;\
                   it must be the n-well's supply"
        }
    }
    set allnets {}
    foreach n $placed {
        set d [dict get $devs $n]
        set cls [devclass [dict get $d type]]
        dict for {t net} [terminals $n $cls [dict get $d conns]] {lappend allnets $net}
    }
    foreach p $ports {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $p]} {error "kis: bad port name '$p'"}
        if {$p ni $allnets} {puts "kis: warning: port $p is on no device"}
    }
    foreach net [dict get $opts -order] {
        if {$net ni $allnets} {error "kis: net $net of -order is on no device"}
    }

    set info [dict create]
    foreach n $placed {
        set d [dict get $devs $n]
        dict set info $n [make_device $top $n [dict get $d type] \
                              [dict get $d params] [dict get $d conns]]
    }

    # --- plan: rows bottom-aligned, a channel above each row ---
    set npins [dict create]
    dict for {n di} $info {
        foreach p [dict get $di pins] {dict incr npins [lindex $p 0]}
    }
    set portonly {}
    foreach p $ports {
        if {![dict exists $npins $p]} {lappend portonly $p}
    }
    set y 0
    set plan {}
    set chan {}
    set nrows [llength $rows]
    set ri 0
    set bb ""
    foreach row $rows {
        set x 0
        set ytop $y
        set insts {}
        set pins {}
        foreach n $row {
            set di [dict get $info $n]
            lassign [dict get $di bbox] bx1 by1 bx2 by2
            set tx [expr {int(ceil(($x - $bx1) / 10.0)) * 10}]
            set ty [expr {int(ceil(($y - $by1) / 10.0)) * 10}]
            lappend insts [list $n $tx $ty]
            foreach p [dict get $di pins] {
                lassign $p net px py
                lappend pins [list $net [expr {$px + $tx}] [expr {$py + $ty}]]
            }
            set dbb [list [expr {$bx1+$tx}] [expr {$by1+$ty}] [expr {$bx2+$tx}] [expr {$by2+$ty}]]
            set bb [bbox_union $bb $dbb]
            set x [expr {$bx2 + $tx + $dev_gap}]
            set ytop [expr {max($ytop, $by2 + $ty)}]
        }
        set nets [lsort -unique [lmap p $pins {lindex $p 0}]]
        if {$ri == $nrows - 1} {set nets [concat $nets $portonly]}
        set nets [order_nets $nets [dict get $opts -order]]
        set tracks [dict create]
        set yt [expr {$ytop + $ch_margin}]
        foreach net $nets {
            set w [track_width $net $npins $wide]
            dict set tracks $net [list [expr {$yt + $w / 2}] $w]
            set yt [expr {$yt + $w + $track_gap}]
        }
        set ych [expr {$yt - $track_gap + $ch_margin}]
        lappend plan [dict create insts $insts pins $pins ybot $y ytop $ytop ychan $ych]
        lappend chan $tracks
        set y [expr {int(ceil($ych / 10.0)) * 10}]
        incr ri
    }

    # --- top cell and placement ---
    if {[cellname list exists $top]} {error "kis: cell $top exists already"}
    cellname create $top
    load $top
    set drawn {}
    foreach r $plan {
        foreach i [dict get $r insts] {
            lassign $i n tx ty
            box values 0 0 0 0
            getcell [dict get $info $n cell] child 0 0 parent ${tx}i ${ty}i
            identify x$n
        }
    }
    select clear

    # --- spines for nets in more than one channel ---
    set netchans [dict create]
    set ri 0
    foreach tracks $chan {
        foreach net [dict keys $tracks] {dict lappend netchans $net $ri}
        incr ri
    }
    set spines [dict create]
    set k 0
    foreach net [order_nets [lsort [dict keys $netchans]] [dict get $opts -order]] {
        if {[llength [dict get $netchans $net]] > 1} {
            set w [track_width $net $npins $wide]
            set sw [expr {$w >= $wide_w ? 120 : 80}]
            dict set spines $net [list [expr {$spine_x0 - $k * $spine_pitch}] $sw]
            incr k
        }
    }

    # --- risers, tracks, vias at crossings ---
    set portpad [dict create]
    set trackbox [dict create]
    set ri 0
    foreach r $plan tracks $chan {
        set xr [dict create]
        foreach p [dict get $r pins] {
            lassign $p net x yb
            lassign [dict get $tracks $net] yc w
            set vh [track_via_h $w]
            rect m3 [expr {$x - $riser_w/2}] $yb [expr {$x + $riser_w/2}] [expr {$yc + $vh/2}]
            via3 $x $yc $vh
            dict lappend xr $net $x
        }
        dict for {net tv} $tracks {
            lassign $tv yc w
            set xl {}
            if {[dict exists $xr $net]} {set xl [dict get $xr $net]}
            if {[dict exists $spines $net]} {lappend xl [lindex [dict get $spines $net] 0]}
            if {$net in $ports && ![dict exists $portpad $net]} {
                if {[dict exists $spines $net]} {
                    set px [lindex [dict get $spines $net] 0]
                } else {
                    set px -240
                    lappend xl $px
                }
                dict set portpad $net [list $px $yc $w]
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xl] - 100}]
            set x2 [expr {[tcl::mathfunc::max {*}$xl] + 100}]
            rect m4 $x1 [expr {$yc - $w/2}] $x2 [expr {$yc + $w/2}]
            if {![dict exists $trackbox $net]} {
                dict set trackbox $net [list $x1 [expr {$yc - $w/2}] $x2 [expr {$yc + $w/2}]]
            }
        }
        incr ri
    }
    dict for {net sv} $spines {
        lassign $sv sx sw
        set ys {}
        foreach ri [dict get $netchans $net] {
            lassign [dict get [lindex $chan $ri] $net] yc w
            set vh [track_via_h $w]
            via3 $sx $yc $vh
            lappend ys [expr {$yc - $vh/2}] [expr {$yc + $vh/2}]
        }
        rect m3 [expr {$sx - $sw/2}] [tcl::mathfunc::min {*}$ys] \
            [expr {$sx + $sw/2}] [tcl::mathfunc::max {*}$ys]
    }

    # --- port labels on metal3 (the port's pad, or its spine) ---
    set idx 1
    foreach net $ports {
        lassign [dict get $portpad $net] px yc w
        set vh [track_via_h $w]
        if {[dict exists $spines $net]} {
            lassign [dict get $spines $net] sx sw
            box values [expr {$sx - $sw/2}]i [expr {$yc - $vh/2}]i \
                [expr {$sx + $sw/2}]i [expr {$yc + $vh/2}]i
        } else {
            via3 $px $yc $vh
            rect m3 [expr {$px - 60}] [expr {$yc - $vh/2 - 20}] \
                [expr {$px + 60}] [expr {$yc + $vh/2 + 20}]
            box values [expr {$px - 42}]i [expr {$yc - $vh/2}]i \
                [expr {$px + 42}]i [expr {$yc + $vh/2}]i
        }
        label $net c metal3
        port make $idx
        incr idx
    }
    # Label inner nets on their first track, so that benches can probe them
    foreach net [dict get $opts -labels] {
        if {$net in $ports} {error "kis: $net is a port, not an inner net to label"}
        if {![dict exists $trackbox $net]} {error "kis: net $net to label has no track"}
        lassign [dict get $trackbox $net] x1 y1 x2 y2
        set xm [expr {($x1 + $x2) / 2}]
        box values [expr {$xm - 20}]i ${y1}i [expr {$xm + 20}]i ${y2}i
        label $net c metal4
    }
    set bb [bbox_union $bb [bbox_of $drawn]]

    # --- write ---
    load $top
    set gds [dict get $opts -gds]
    file mkdir [file dirname $gds]
    gds write $gds
    set magdir [dict get $opts -magdir]
    if {$magdir ne ""} {
        file mkdir $magdir
        set cells {}
        foreach c [cellname list allcells] {
            if {$c eq "(UNNAMED)"} continue
            cellname filepath $c $magdir
            lappend cells $c
        }
        write_cells {*}$cells
    }
    if {[dict get $opts -spice] ne ""} {
        set sp [dict get $opts -spice]
        file mkdir [file dirname $sp]
        write_spice $sp $top $devs $placed $ports
        puts "kis: wrote $sp"
    }
    lassign $bb x1 y1 x2 y2
    set area [expr {($x2-$x1) * ($y2-$y1) / 40000.0}]
    puts "kis: $top: [tum [expr {$x2-$x1}]] x [tum [expr {$y2-$y1}]] um,\
          area [format %.1f $area] um^2"
    puts "kis: wrote $gds"
    return [lmap v $bb {tum $v}]
}

# Put the nets named in ORDER first, in that order, then the rest sorted.
# Neighbouring tracks and spines couple, so the order keeps sensitive nets
# apart with a supply between them.
proc kis::order_nets {nets order} {
    set first [lmap n $order {expr {$n in $nets ? $n : [continue]}}]
    set rest [lsort [lmap n $nets {expr {$n in $first ? [continue] : $n}}]]
    return [concat $first $rest]
}

