# coordinates are in um and snap to the 5 nm grid

proc snapped {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc area {x1 y1 x2 y2} {
    set left [snapped [expr {min($x1, $x2)}]]
    set right [snapped [expr {max($x1, $x2)}]]
    set bottom [snapped [expr {min($y1, $y2)}]]
    set top [snapped [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# a wire is one straight segment on its track, its ends grown by half its width
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "wire from ($x1 $y1) to ($x2 $y2) is not straight"
    }
}

# wire widths
set width(li) 0.17
set width(m1) 0.23
set width(m2) 0.26
set width(m3) 0.30
set width(m4) 0.30

proc hwire {layer x1 x2 y {width ""}} {
    if {$width eq ""} {set width $::width($layer)}
    wire $layer $width $x1 $y $x2 $y
}

proc vwire {layer x y1 y2 {width ""}} {
    if {$width eq ""} {set width $::width($layer)}
    wire $layer $width $x $y1 $x $y2
}

# tracks: names at a fixed pitch from a first centre line
proc tracks {first pitch names} {
    set place [dict create]
    foreach name $names {
        dict set place $name $first
        set first [expr {$first + $pitch}]
    }
    return $place
}

# vias with the kit's own enclosures
proc cut {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

proc via {from to x y} {
    set layers {li m1 m2 m3 m4}
    set kinds {mcon via1 via2 via3}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set i $first} {$i < $last} {incr i} {
        cut [lindex $kinds $i] $x $y
    }
}

# a port on metal, numbered in the schematic's order
proc pin {name layer x y number} {
    rect $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make $number
}

# device cells

proc device_name {type params} {
    set name [string map {sky130_fd_pr__ ""} $type]
    foreach key {w l nf nx ny} {
        if {[dict exists $params $key]} {
            append name _$key[string map {. p} [dict get $params $key]]
        }
    }
    return $name
}

# one generator call in its own cell, made once and placed where needed
proc device {type params} {
    set name [device_name $type $params]
    if {[cellname list exists $name] eq 0} {
        set parent [cellname list self]
        load $name -silent
        box values 0 0 0 0
        set full [sky130::${type}_check [dict merge [sky130::${type}_defaults] $params]]
        sky130::${type}_draw $full
        save $name
        load $parent
    }
    return $name
}

proc place {cell x y {orientation ""}} {
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [snapped $x]um [snapped $y]um
    } else {
        getcell $cell $orientation child 0 0 parent [snapped $x]um [snapped $y]um
    }
}

# a cell is made by a body of Tcl, then saved; the caller's cell is loaded again
proc cell {name body} {
    set parent [cellname list self]
    load $name -silent
    uplevel 1 $body
    save $name
    load $parent
}

# MOS geometry as the kit's generator draws it (doverlap, no guard ring):
# diffusion columns, gate centres, and the gate contact rows above and below
proc mos_geometry {type w l nf} {
    set pitch [expr {$l + 0.29}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {($i - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {($i + 0.5 - $nf / 2.0) * $pitch}]
    }
    set reach [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    return [dict create pitch $pitch columns $columns gates $gates \
        row [expr {$w / 2.0 + $reach}] half_width [expr {$w / 2.0}] \
        left [expr {-$nf * $pitch / 2.0}] right [expr {$nf * $pitch / 2.0}]]
}

# taps

# a substrate or n-well tap ring on li, mcon and m1, its centre line on the box given
proc tap_ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set params {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set params {plus_diff_type nsd plus_contact_type nsc sub_type nwell \
            guard_sub_type nwell guard_sub_surround 0.18}
    }
    set params [dict merge $sky130::ruleset $params {full_metal 1}]
    area [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] \
        [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    tech unlock *
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
    tech revert
    ring_metal $x1 $y1 $x2 $y2
}

# mcon and m1 over the li of a ring, the mcon kept off the corners
proc ring_metal {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect mcon [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
        wire m1 0.29 $a $b $c $d
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
        wire m1 0.29 $a $b $c $d
    }
}

# a deep n-well island: dnwell over the box, the kit's nwell ring and n-tap ring,
# with mcon and m1 on the tap ring so that it can be wired
proc deep_nwell {x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    sky130::deep_nwell_draw
    set grow 0.03
    ring_metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
}
