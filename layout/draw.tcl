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
# a spine is as wide as a via2's m3 pad, so that pads along it leave no notch
set width(li) 0.17
set width(m1) 0.23
set width(m2) 0.26
set width(m3) 0.40
set width(m4) 0.30

proc hwire {layer x1 x2 y {width ""}} {
    if {$width eq ""} {set width $::width($layer)}
    wire $layer $width $x1 $y $x2 $y
}

proc vwire {layer x y1 y2 {width ""}} {
    if {$width eq ""} {set width $::width($layer)}
    wire $layer $width $x $y1 $x $y2
}

# vias with the kit's own enclosures
proc cut {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16 via4 0.59} $kind]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

proc via {from to x y} {
    set layers {li m1 m2 m3 m4 m5}
    set kinds {mcon via1 via2 via3 via4}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set i $first} {$i < $last} {incr i} {
        cut [lindex $kinds $i] $x $y
    }
    # a layer passed through gets a pad of its minimum area
    for {set i [expr {$first + 1}]} {$i < $last} {incr i} {
        rect [lindex $layers $i] [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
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

# one generator call in its own cell, made once and placed where needed; the cell's
# top edge is kept for the resistor arrays
proc device {type params} {
    set name [device_name $type $params]
    if {[cellname list exists $name] eq 0} {
        set parent $::current
        load $name -silent
        box values 0 0 0 0
        set full [sky130::${type}_check [dict merge [sky130::${type}_defaults] $params]]
        sky130::${type}_draw $full
        select top cell
        lassign [box values] left bottom right top
        set ::half_height($name) [expr {$top * [cif scale out]}]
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

# a cell is made by a body of Tcl, then saved, and the caller's cell loaded again
# Magic's own name of the current cell follows the selection, so the script keeps its own
set current ""

proc cell {name body} {
    set parent $::current
    set ::current $name
    load $name -silent
    uplevel 1 $body
    save $name
    if {![file exists $name.mag]} {error "$name was not saved"}
    set ::current $parent
    if {$parent ne ""} {load $parent}
}

# MOS geometry as the kit's generator draws it (doverlap, no guard ring): diffusion
# columns, gate centres and the gate contact rows, which sit further out on a PMOS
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
    return [dict create columns $columns gates $gates row [expr {$w / 2.0 + $reach}] \
        right [expr {$nf * $pitch / 2.0}]]
}

# the width of a MOS from the generator, diffusion edge to edge, with its dummies
proc mos_width {l {nf 1} {dummies 0}} {
    set width [expr {$nf * ($l + 0.29) + 0.29}]
    if {$dummies} {set width [expr {$width + 2 * ($l + 0.58 + 0.3)}]}
    return $width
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

# a straight tap between the two sides of a ring, so that no diffusion is 15 um from a tap
proc tap_strip {kind x1 x2 y} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    hwire m1 $x1 $x2 $y 0.29
}

# a deep n-well island: dnwell over the box, the kit's nwell ring and n-tap ring,
# with mcon and m1 on the tap ring so that it can be wired
proc deep_nwell {x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    sky130::deep_nwell_draw
    set grow 0.03
    ring_metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
}

# spines and feeds
#
# Every net of a block has one vertical m3 spine in the channel on the block's left.
# Device terminals reach their spines by horizontal m2 feeds, each at its own height,
# which cross the rings (m1) and the other spines (m3) without touching them.
proc spines {x pitch nets} {
    array unset ::spine
    array unset ::reach
    set ::m4_used {}
    set ::m4_areas {}
    foreach net $nets {
        set ::spine($net) $x
        set x [expr {$x + $pitch}]
    }
    return $x
}

proc reach {net y} {
    if {![info exists ::reach($net)]} {
        set ::reach($net) [list $y $y]
    } else {
        lassign $::reach($net) low high
        set ::reach($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    }
}

# m2 from (x, y) to the net's spine
proc feed {net x y} {
    set column $::spine($net)
    hwire m2 $column $x $y
    via m2 m3 $column $y
    reach $net $y
}

proc draw_spines {{full {}}} {
    set low 1e9
    set high -1e9
    foreach net [array names ::reach] {
        lassign $::reach($net) a b
        set low [expr {min($low, $a)}]
        set high [expr {max($high, $b)}]
    }
    foreach net [array names ::spine] {
        if {[lsearch $full $net] >= 0} {
            set ::reach($net) [list $low $high]
        }
        if {[info exists ::reach($net)]} {
            lassign $::reach($net) a b
            vwire m3 $::spine($net) [expr {$a - 0.3}] [expr {$b + 0.3}]
        }
    }
    return [list $low $high]
}

# rows
#
# A row holds one or more generator calls side by side, each on its own diffusion.
# A column is an inner node (""), a net fed at its own height (NET), a net run on m1
# to the ring at ::ring_right (NET@ring), or a net taken right and below the device on
# m1 before its feed (NET@jog); the last two only in the row's last column.  The first
# gate net is contacted on the top row, a second one on the bottom row.  Dummies are
# shorted fingers at both ends, run on m1 to the ring on their side.
set ring_right 0

proc levels {w count} {
    if {$count <= 1} {return {0}}
    if {$w < 2} {return {0.25 -0.25}}
    set found {}
    for {set height [expr {$w / 2.0 - 0.4}]} {$height >= 0.4 - $w / 2.0 - 1e-9} {set height [expr {$height - 0.55}]} {
        lappend found $height
    }
    return [lrange $found 0 [expr {$count - 1}]]
}

proc mos_row {type params x y columns gates {dummies 0}} {
    row $x $y [list [list $type $params $columns $gates]] $dummies
}

proc row {x y segments {dummies 0}} {
    lassign [lindex $segments 0] type params
    set w [dict get $params w]
    set l [dict get $params l]
    set geometry [mos_geometry $type $w $l 1]
    set row [dict get $geometry row]
    if {$dummies} {
        set x [expr {[dummy_finger $type $w $l $x $y left] + 0.3}]
    }
    set columns {}
    set xs {}
    set gates {}
    set gs {}
    set count 0
    foreach segment $segments {
        lassign $segment type params nets fingers
        incr count
        if {[dict get $params w] != $w} {error "row at $y mixes widths"}
        set l [dict get $params l]
        set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
        if {[llength $nets] != $nf + 1 || [llength $fingers] != $nf} {
            error "row at $y: $nf fingers need [expr {$nf + 1}] columns and $nf gates"
        }
        set cell [device $type [dict merge {guard 0} $params]]
        set geometry [mos_geometry $type $w $l $nf]
        set centre [expr {$x + [dict get $geometry right] + 0.145}]
        place $cell $centre $y
        foreach column [dict get $geometry columns] net $nets {
            if {[string match *@* $net] && ($count < [llength $segments] || $column != [lindex [dict get $geometry columns] end])} {
                error "row at $y: only the last column of a row runs to the ring or jogs"
            }
            lappend columns $net
            lappend xs [expr {$centre + $column}]
        }
        foreach gate [dict get $geometry gates] net $fingers {
            lappend gates $net
            lappend gs [expr {$centre + $gate}]
        }
        set right [expr {$centre + [dict get $geometry right] + 0.145}]
        set x [expr {$right + 0.3}]
    }
    if {$dummies} {
        if {[string match *@jog [lindex $columns end]]} {error "row at $y has a jog beside its dummy"}
        set right [dummy_finger $type $w $l $x $y right]
    }

    # columns fed at their own heights
    set plain {}
    foreach net $columns {
        if {$net ne "" && [string first @ $net] < 0 && [lsearch $plain $net] < 0} {lappend plain $net}
    }
    set heights [levels $w [llength $plain]]
    if {[llength $plain] > [llength $heights]} {error "row at $y has more nets than heights"}
    foreach net $plain height $heights {
        set last 0
        foreach column $columns cx $xs {
            if {$column eq $net} {
                via m1 m2 $cx [expr {$y + $height}]
                set last [expr {max($last, $cx)}]
            }
        }
        feed $net $last [expr {$y + $height}]
    }

    # ring and jog columns
    set column [lindex $columns end]
    set cx [lindex $xs end]
    if {[string match *@ring $column]} {
        hwire m1 $cx $::ring_right $y
    } elseif {[string match *@jog $column]} {
        set net [lindex [split $column @] 0]
        set jog [expr {$cx + 0.6}]
        set low [expr {$y - $row - 0.65}]
        hwire m1 $cx $jog $y
        vwire m1 $jog $y $low
        via m1 m2 $jog $low
        feed $net $jog $low
    }

    # gates: the first net on the top contact row, a second on the bottom row, each
    # strapped on m1 where its fingers sit side by side and on m2 where they do not
    set nets {}
    foreach net $gates {if {[lsearch $nets $net] < 0} {lappend nets $net}}
    if {[llength $nets] > 2} {error "row at $y has more than two gate nets"}
    foreach net $nets side {1 -1} {
        if {$net eq ""} continue
        set fingers {}
        foreach gate $gates gx $gs {
            if {$gate eq $net} {lappend fingers $gx}
        }
        set first [lindex $fingers 0]
        set last [lindex $fingers end]
        set span [lsearch -all $gates $net]
        set together [expr {[lindex $span end] - [lindex $span 0] + 1 == [llength $span]}]
        set gy [expr {$y + $side * $row}]
        if {$together} {
            if {$last > $first} {hwire m1 $first $last $gy}
            via m1 m2 $first $gy
        } else {
            foreach gx $fingers {via m1 m2 $gx $gy}
            hwire m2 $first $last $gy
        }
        feed $net $first $gy
    }
    return $right
}

# returns the right edge of the dummy's diffusion
proc dummy_finger {type w l x y side} {
    set cell [device $type [list w $w l $l nf 1 guard 0]]
    set geometry [mos_geometry $type $w $l 1]
    set centre [expr {$x + [dict get $geometry right] + 0.145}]
    place $cell $centre $y
    set west [expr {$centre + [lindex [dict get $geometry columns] 0]}]
    set east [expr {$centre + [lindex [dict get $geometry columns] 1]}]
    hwire m1 $west $east $y
    vwire m1 $centre $y [expr {$y + [dict get $geometry row]}]
    if {$side eq "left"} {
        hwire m1 $::left $west $y
    } else {
        hwire m1 $east $::ring_right $y
    }
    return [expr {$centre + [dict get $geometry right] + 0.145}]
}

# a dummy row: every column and the gates on the ring to the right
proc dummy_row {type params x y} {
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    set cell [device $type [dict merge {guard 0} $params]]
    set geometry [mos_geometry $type $w $l $nf]
    set centre [expr {$x + [dict get $geometry right] + 0.145}]
    place $cell $centre $y
    set left [expr {$centre + [lindex [dict get $geometry columns] 0]}]
    set first [expr {$centre + [lindex [dict get $geometry gates] 0]}]
    hwire m1 $left $::ring_right $y
    hwire m1 $first $::ring_right [expr {$y + [dict get $geometry row]}]
}

# the width of a row of devices, as row places them
proc row_width {segments {dummies 0}} {
    set width -0.3
    foreach segment $segments {
        lassign $segment type params
        set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
        set width [expr {$width + 0.3 + [mos_width [dict get $params l] $nf]}]
    }
    if {$dummies} {
        set l [dict get [lindex $segments 0 1] l]
        set width [expr {$width + 2 * ($l + 0.58 + 0.3)}]
    }
    return $width
}

# bands
#
# Rows are stacked upwards from ::y in a band, in one tap ring whose left side is at
# ::left; a tap strip crosses the band every 22 um.
proc open_band {kind bottom x width} {
    set ::kind $kind
    set ::tapped $bottom
    set ::y [expr {$bottom + 0.6}]
    set ::ring_right [expr {$x + $width + 1.5}]
}

proc next_row {w} {
    if {$::y + $w + 2.2 - $::tapped > 22 && $::y - $::tapped > 2} {
        tap_strip $::kind $::left [expr {$::ring_right}] [expr {$::y + 0.3}]
        set ::tapped [expr {$::y + 0.3}]
        set ::y [expr {$::y + 0.8}]
    }
    set centre [expr {$::y + $w / 2.0 + 1.3}]
    set ::y [expr {$centre + $w / 2.0 + 0.9}]
    return $centre
}

# the band's ring, fed to the supply's spine from its corner
proc band {kind supply x1 y1 x2 y2} {
    tap_ring $kind $x1 $y1 $x2 $y2
    if {$kind eq "n"} {
        rect nwell $x1 $y1 $x2 $y2
    }
    via m1 m2 $x1 $y1
    feed $supply $x1 $y1
}

# an NMOS whose body is its source: one row in its own p-well, ringed by a p-tap to
# the body net, over a deep n-well island whose n-tap ring is fed to VDD
proc isolated_nmos {type params x columns gates body width} {
    set island [expr {$::y + 6.0}]
    set inner [expr {$island + 2.2}]
    set ::tapped $inner
    set ::y [expr {$inner + 0.6}]
    set ::ring_right [expr {$x + $width + 1.5}]
    mos_row $type $params $x [next_row [dict get $params w]] $columns $gates
    set ring_top [expr {$::y + 0.3}]
    tap_ring p $::left $inner $::ring_right $ring_top
    via m1 m2 $::left $inner
    feed $body $::left $inner
    set island_left [expr {$::left - 2.2}]
    set island_right [expr {$::ring_right + 2.2}]
    set island_top [expr {$ring_top + 2.2}]
    deep_nwell $island_left $island $island_right $island_top
    set corner_x [expr {$island_left - 0.03}]
    set corner_y [expr {$island - 0.03}]
    via m1 m2 $corner_x $corner_y
    feed VDD $corner_x $corner_y
    set ::y [expr {$island_top + 5.0}]
}

# a PMOS whose body is its source: one row in its own n-well with an n-tap ring
proc isolated_pmos {type params x columns gates body width} {
    set bottom [expr {$::y + 3.0}]
    set ::kind n
    set ::tapped $bottom
    set ::y [expr {$bottom + 0.6}]
    set ::ring_right [expr {$x + $width + 1.5}]
    mos_row $type $params $x [next_row [dict get $params w]] $columns $gates
    band n $body $::left $bottom $::ring_right [expr {$::y + 0.3}]
}

# resistor arrays
#
# Bars of res_high_po (w 1.41 or 0.35) side by side from one generator call, in a
# substrate ring fed to VSS.  Each chain of bars is joined in series by m1 straps
# between neighbouring heads, alternately at the top and the bottom, so that its first
# bar's free head is at the bottom.  The bars at both ends are dummies with both heads
# on the ring.  With drops, the ring leaves that many heights below the bottom heads
# for head_drop.  Returns the x of every bar, the heights of the head centres, the top
# of the ring, and for each chain the x of its first and last bar and the side of the
# last bar's free head.
proc resistor_array {x bottom w l chains {drops 0}} {
    set count 0
    foreach chain $chains {incr count $chain}
    set bars [expr {$count + 2}]
    set type sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set cell [device $type [list w $w l $l nx $bars guard 0]]
    set pitch [expr {$w + 0.48}]
    set half [expr {($bars - 1) * $pitch / 2.0 + $w / 2.0}]
    set centre [expr {$x + $half}]
    set y [expr {$bottom + $::half_height($cell) + 1.5 + ($drops ? 1.3 + 0.55 * $drops : 0)}]
    set top [expr {$y + $::half_height($cell) + 1.5}]
    place $cell $centre $y
    set xs {}
    for {set i 0} {$i < $bars} {incr i} {
        lappend xs [expr {$centre + ($i - ($bars - 1) / 2.0) * $pitch}]
    }
    set head [expr {$::half_height($cell) - 1.08}]
    set ends {}
    set first 1
    foreach chain $chains {
        for {set s 0} {$s < $chain - 1} {incr s} {
            set side [expr {$s % 2 ? -1 : 1}]
            set j [expr {$first + $s}]
            hwire m1 [lindex $xs $j] [lindex $xs [expr {$j + 1}]] [expr {$y + $side * $head}] 0.5
        }
        set last [expr {$first + $chain - 1}]
        lappend ends [list [lindex $xs $first] [lindex $xs $last] [expr {$chain % 2 ? "top" : "bottom"}]]
        set first [expr {$last + 1}]
    }
    set ::ring_right [expr {[lindex $xs end] + 2.2}]
    tap_ring p $::left $bottom $::ring_right $top
    via m1 m2 $::left $bottom
    feed VSS $::left $bottom
    foreach bar [list [lindex $xs 0] [lindex $xs end]] {
        vwire m1 $bar [expr {$y + $head}] $top 0.5
        vwire m1 $bar [expr {$y - $head}] $bottom 0.5
    }
    set ::y $top
    return [list $xs [expr {$y + $head}] [expr {$y - $head}] $top $ends]
}

# a resistor head fed at a height within its contact
proc head_feed {net x y} {
    via m1 m2 $x $y
    feed $net $x $y
}

# a bottom head run down on m1 to the drop-th height below the array, and fed there
proc head_drop {net x low drop} {
    set y [expr {$low - 1.6 - 0.55 * ($drop - 1)}]
    vwire m1 $x $low $y 0.3
    via m1 m2 $x $y
    feed $net $x $y
}

# source resistors in one array beside the bands, each an even chain of bars, so that both
# free heads are at the bottom: the first is fed to its source net, and the last runs down
# to the ring when it is VSS, or else to one feed of its net below the others.  The array
# is sunk until its highest feed lies at under, so that every feed passes below the bands.
proc source_resistors {x under w l count ends} {
    set shared {}
    foreach pair $ends {
        set last [lindex $pair 1]
        if {$last ne "VSS" && [lsearch $shared $last] < 0} {lappend shared $last}
    }
    set drops [expr {[llength $ends] + [llength $shared]}]
    set bottom [expr {$under - 2.28 - 0.55 * $drops}]
    set left $::left
    set ::left $x
    lassign [resistor_array [expr {$x + 1.5}] $bottom $w [format %.3f [expr {$l / double($count)}]] \
        [lrepeat [llength $ends] $count] $drops] bars high low top found
    set ::left $left
    if {$low - 1.6 > $under + 1e-6} {error "source resistors: highest feed at [expr {$low - 1.6}], not $under"}

    set drop 1
    foreach chain $found pair $ends {
        lassign $chain first_x last_x side
        if {$side ne "bottom"} {error "source resistors need an even number of bars"}
        head_drop [lindex $pair 0] $first_x $low $drop
        incr drop
        if {[lindex $pair 1] eq "VSS"} {vwire m1 $last_x $low $bottom 0.5}
    }
    foreach net $shared {
        foreach chain $found pair $ends {
            if {[lindex $pair 1] eq $net} {head_drop $net [lindex $chain 1] $low $drop}
        }
        incr drop
    }
    return $top
}

# MIM arrays
#
# One generator call draws nx by ny units with the plates of each column joined.  The
# top plates are run on m4 from the top row to a strap above the array, the bottom
# plates' m4 contact strips to a strap below it, and each strap runs left on m4 to its
# net's spine.  No block wires on m4 but these straps, so an array may sit over rows of
# devices.  With one top net per column, each column gets its own strap, 1.5 um above
# the one before.  The straps sit above and below the plates by the distances given.

proc mim_array {x y w l nx ny top_nets bottom_net {above 1.5} {below 1.5}} {
    set cell [device sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nx $nx ny $ny]]
    lassign [mim_extent $w $l $nx $ny] west east low high
    set dx [expr {$x - $west}]
    place $cell $dx $y
    set top_strap [expr {$y + $high + $above}]
    set bottom_strap [expr {$y + $low - $below}]

    # columns of top plates and of bottom-plate strips, by their centres
    set plates [dict create]
    foreach r [mag_rects $cell mimcapcontact] {
        lassign $r a b c d
        set middle [snapped [expr {($a + $c) / 2.0}]]
        if {![dict exists $plates $middle] || [dict get $plates $middle] < $d} {dict set plates $middle $d}
    }
    set strips [dict create]
    foreach r [mag_rects $cell via3] {
        lassign $r a b c d
        set middle [snapped [expr {($a + $c) / 2.0}]]
        if {![dict exists $strips $middle] || [dict get $strips $middle] > $b} {dict set strips $middle $b}
    }
    set level $top_strap
    set columns [lsort -real [dict keys $plates]]
    if {[llength $top_nets] != 1 && [llength $top_nets] != [llength $columns]} {
        error "MIM array of [llength $columns] columns with top nets $top_nets"
    }
    foreach middle $columns net [lrange [concat $top_nets [lrepeat [llength $columns] ""]] 0 [llength $columns]-1] {
        set east [expr {$dx + $middle}]
        vwire m4 $east [expr {$y + [dict get $plates $middle] - 1.0}] $level 0.5
        if {[llength $top_nets] > 1} {
            strap $net $east $level
            set level [expr {$level + 1.5}]
        }
    }
    if {[llength $top_nets] == 1} {strap $top_nets $east $top_strap}
    lappend ::m4_areas [list $bottom_strap [expr {max($top_strap, $level - 1.5)}]]
    set east -1e9
    dict for {middle bottom} $strips {
        vwire m4 [expr {$dx + $middle}] [expr {$y + $bottom}] $bottom_strap 0.5
        set east [expr {max($east, $dx + $middle)}]
    }
    strap $bottom_net $east $bottom_strap
}

# an m4 strap from (x, y) left to the net's spine
proc strap {net x y} {
    hwire m4 $::spine($net) $x $y 0.5
    via m3 m4 $::spine($net) $y
    reach $net $y
    lappend ::m4_used $y
}

# the bottom plates' extent of a MIM array about its origin: west, east, low, high
proc mim_extent {w l nx ny} {
    set cell [device sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nx $nx ny $ny]]
    set found {1e9 -1e9 1e9 -1e9}
    foreach r [mag_rects $cell metal3] {
        lassign $r a b c d
        lassign $found west east low high
        set found [list [expr {min($west, $a)}] [expr {max($east, $c)}] [expr {min($low, $b)}] [expr {max($high, $d)}]]
    }
    return $found
}

# rectangles of one layer in a saved cell, in um
proc mag_rects {cell layer} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set unit [expr {0.01 * $numerator / $denominator}]
    }
    set found {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend found [list [expr {$a * $unit}] [expr {$b * $unit}] [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    return $found
}
