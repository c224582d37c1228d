# Device list from an xschem netlist

namespace eval kis {
    # Terminal order of the kit's xschem symbols, and the layout's name of each
    variable pin_order {
        sky130_fd_pr__nfet_01v8      {d g s b}
        sky130_fd_pr__nfet_01v8_lvt  {d g s b}
        sky130_fd_pr__pfet_01v8      {d g s b}
        sky130_fd_pr__pfet_01v8_lvt  {d g s b}
        sky130_fd_pr__pfet_01v8_hvt  {d g s b}
        sky130_fd_pr__res_high_po_0p35  {m p b}
        sky130_fd_pr__res_high_po_0p69  {m p b}
        sky130_fd_pr__res_high_po_1p41  {m p b}
        sky130_fd_pr__res_xhigh_po_0p35 {m p b}
        sky130_fd_pr__res_xhigh_po_0p69 {m p b}
        sky130_fd_pr__res_xhigh_po_1p41 {m p b}
        sky130_fd_pr__cap_mim_m3_1   {top bot}
    }
}

# Split a netlist line into words; a quoted value keeps its spaces
proc kis::netlist_words {where line} {
    if {[regexp -all {'} $line] % 2} {error "kis: $where: unbalanced quote"}
    return [regexp -all -inline {(?:[^\s']|'[^']*')+} $line]
}

# Read the subcircuits: name -> {ports {...} insts {{where name nodes model params} ...}}
proc kis::netlist_cells {file} {
    if {![file readable $file]} {error "kis: no netlist $file (run make netlist)"}
    set f [open $file r]
    set text [read $f]
    close $f

    # join continuation lines, keeping the first line's number
    set stmts {}
    set lineno 0
    foreach raw [split $text \n] {
        incr lineno
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $stmts] == 0} {error "kis: $file:$lineno: continuation without a line"}
            lset stmts end 1 "[lindex $stmts end 1] [string range $line 1 end]"
            continue
        }
        lappend stmts [list $lineno $line]
    }

    set cells [dict create]
    set cell ""
    foreach s $stmts {
        lassign $s lineno line
        set where "$file:$lineno"
        set words [netlist_words $where $line]
        set head [string tolower [lindex $words 0]]
        switch -glob -- $head {
            .subckt {
                if {$cell ne ""} {error "kis: $where: .subckt inside $cell"}
                set cell [lindex $words 1]
                if {$cell eq ""} {error "kis: $where: .subckt without a name"}
                if {[dict exists $cells $cell]} {error "kis: $where: subcircuit $cell defined twice"}
                dict set cells $cell [dict create ports [lrange $words 2 end] insts {}]
            }
            .ends {
                if {$cell eq ""} {error "kis: $where: .ends without .subckt"}
                set cell ""
            }
            .end {}
            x* {
                if {$cell eq ""} {error "kis: $where: instance [lindex $words 0] outside a subcircuit"}
                set first [lsearch -regexp [lrange $words 1 end] {=}]
                if {$first < 0} {set first [expr {[llength $words] - 1}]}
                set positional [lrange $words 1 $first]
                if {[llength $positional] < 2} {error "kis: $where: [lindex $words 0] has no nodes or no model"}
                set params [dict create]
                foreach word [lrange $words [expr {$first + 1}] end] {
                    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value]} {
                        error "kis: $where: [lindex $words 0]: '$word' is not a parameter"
                    }
                    dict set params [string tolower $key] $value
                }
                set inst [lindex $words 0]
                foreach other [dict get $cells $cell insts] {
                    if {[string equal -nocase [lindex $other 1] $inst]} {
                        error "kis: $where: $inst appears twice in $cell"
                    }
                }
                dict with cells $cell {
                    lappend insts [list $where $inst [lrange $positional 0 end-1] \
                                       [lindex $positional end] $params]
                }
            }
            default {error "kis: $where: line not read by the layout: $line"}
        }
    }
    if {$cell ne ""} {error "kis: $file: subcircuit $cell has no .ends"}
    return $cells
}

# Numeric value of a device parameter
proc kis::netlist_number {where name params key} {
    if {![dict exists $params $key]} {error "kis: $where: $name has no [string toupper $key]"}
    set value [dict get $params $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "kis: $where: $name: [string toupper $key]=$value is not a positive number"
    }
    return $value
}

# Layout parameters of one kit device
proc kis::netlist_params {where name model params} {
    foreach key {m mult mf} {
        if {[dict exists $params $key] && [dict get $params $key] ne "1"} {
            error "kis: $where: $name: [string toupper $key]=[dict get $params $key];\
                   the layout draws one device for each instance"
        }
    }
    switch -glob -- $model {
        *fet_* {
            set nf [netlist_number $where $name $params nf]
            if {![string is integer -strict $nf]} {error "kis: $where: $name: nf=$nf is not an integer"}
            return [list w [netlist_number $where $name $params w] \
                        l [netlist_number $where $name $params l] nf $nf]
        }
        *__res_* {return [list l [netlist_number $where $name $params l]]}
        default {
            return [list w [netlist_number $where $name $params w] \
                        l [netlist_number $where $name $params l]]
        }
    }
}

# Flatten CELL into DEVICES-list entries of kis::build
proc kis::netlist_flatten {cells cell path netmap} {
    variable pin_order
    set devices {}
    foreach inst [dict get $cells $cell insts] {
        lassign $inst where iname nodes model params
        set nets {}
        foreach node $nodes {
            if {[dict exists $netmap $node]} {
                lappend nets [dict get $netmap $node]
            } elseif {[llength $path]} {
                lappend nets [string tolower [join $path _]]_$node
            } else {
                lappend nets $node
            }
        }
        set ipath [concat $path [list $iname]]
        if {[dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $nets]} {
                error "kis: $where: $iname has [llength $nets] nodes, $model has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports net $nets {dict set inner $port $net}
            lappend devices {*}[netlist_flatten $cells $model $ipath $inner]
            continue
        }
        set name [string tolower [join [lmap part $ipath {regsub {^[Xx]} $part ""}] _]]
        if {![dict exists $pin_order $model]} {
            error "kis: $where: $name: model $model is not a device the layout draws"
        }
        set terms [dict get $pin_order $model]
        if {[llength $terms] != [llength $nets]} {
            error "kis: $where: $name has [llength $nets] nodes, $model has [llength $terms]"
        }
        set conns {}
        foreach term $terms net $nets {lappend conns $term $net}
        lappend devices [list $name $model [netlist_params $where $name $model $params] $conns]
    }
    return $devices
}

# Read TOP from FILE: returns {ports devices}
proc kis::read_netlist {file top} {
    set cells [netlist_cells $file]
    if {![dict exists $cells $top]} {error "kis: $file has no subcircuit $top"}
    set ports [dict get $cells $top ports]
    set netmap [dict create]
    foreach port $ports {dict set netmap $port $port}
    return [list $ports [netlist_flatten $cells $top {} $netmap]]
}
