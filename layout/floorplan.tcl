proc size_of {cell} {
    load $cell
    select top cell
    lassign [box values] left bottom right top
    set scale [cif scale out]
    load $::current
    list [expr {$left * $scale}] [expr {$bottom * $scale}] [expr {$right * $scale}] [expr {$top * $scale}]
}

# top-level wiring
#
# Each gap between the axis and a side holds one m3 spine for every net of the blocks
# beside it.  A block's port spine reaches the gap's spine by an m4 feed that crosses
# only the block's own channel; the heights in a gap are handed out so that no two
# feeds meet, nor a feed and a block's own MIM strap.  A net on both gaps is bridged
# over the axis on m5, which no block uses.

proc gap_spines {gap x nets} {
    foreach net $nets {
        set ::top_spine($gap,$net) $x
        set x [expr {$x + 0.75}]
    }
    set ::taken($gap) {}
}

proc top_reach {gap net y} {
    if {![info exists ::top_reach($gap,$net)]} {
        set ::top_reach($gap,$net) [list $y $y]
    } else {
        lassign $::top_reach($gap,$net) low high
        set ::top_reach($gap,$net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    }
}

# the first free height from low upwards, clear by room of every height taken in the gaps
proc free_height {gaps low high room} {
    for {set y $low} {$y <= $high} {set y [expr {$y + 0.5}]} {
        set clear 1
        foreach gap $gaps {
            foreach taken $::taken($gap) {
                lassign $taken other margin
                if {abs($y - $other) < max($room, $margin)} {set clear 0; break}
            }
        }
        if {$clear} {
            foreach gap $gaps {lappend ::taken($gap) [list $y $room]}
            return $y
        }
    }
    error "no free height in $gaps between $low and $high"
}

# an instance placed, flipped or not, and every port fed to its gap
proc instance {name x y flip gap} {
    set part [part norton $name]
    set block [dict get $part model]
    if {$flip} {place $block $x $y h} else {place $block $x $y}
    set ::placed($name) [list $block $x $y $flip]
    foreach level $::m4_taken($block) {lappend ::taken($gap) [list [expr {$y + $level}] 1.0]}
    lassign $::span($block) low high
    foreach port $::ports($block) net [dict get $part nodes] {
        set px [expr {$flip ? $x - $::port_x($block,$port) : $x + $::port_x($block,$port)}]
        set py [free_height [list $gap] [expr {$y + $low + 1.0}] [expr {$y + $high - 1.0}] 1.0]
        set gx $::top_spine($gap,$net)
        via m3 m4 $px $py
        hwire m4 $px $gx $py
        via m3 m4 $gx $py
        top_reach $gap $net $py
    }
}

# the feeds of a block placed beyond this one cross it on m4, so they keep clear of its
# capacitors, whose plates and straps are on m4
proc keep_clear {name gap} {
    lassign $::placed($name) block x y flip
    foreach area $::m4_area($block) {
        lassign $area low high
        lappend ::taken($gap) [list [expr {$y + ($low + $high) / 2.0}] [expr {($high - $low) / 2.0 + 1.0}]]
    }
}

# blocks side by side with space between them
proc floor_width {names space} {
    set width [expr {-$space}]
    foreach name $names {
        lassign [size_of [kind norton $name]] left bottom right top
        set width [expr {$width + $right - $left + $space}]
    }
    return $width
}

proc nets_of {names} {
    set found {}
    foreach name $names {
        foreach net [dict get [part norton $name] nodes] {
            if {[lsearch $found $net] < 0} {lappend found $net}
        }
    }
    return $found
}

# the blocks in a mirror-symmetric floorplan, P side left and N side right, with cdn6 on
# the axis and bias beside cmfb above it; each P-side block is flipped so that its spines
# face the axis, as the N side's do
proc norton {} {
    set floors {xtrim {xbias xcm}}
    set axis [concat {*}$floors]
    set pfloors {{xcop xoap} xfip xfap}
    set nfloors {{xcon xoan} xfin xfan}
    set pside [concat {*}$pfloors]
    set nside [concat {*}$nfloors]
    cell norton {
        set space 10.0
        set left_nets [nets_of [concat $pside $axis]]
        set right_nets [nets_of $nside]
        set axis_half 0
        foreach floor $floors {
            set width [floor_width $floor $space]
            set axis_half [expr {max($axis_half, $width / 2.0)}]
        }
        set left_gap [expr {[llength $left_nets] * 0.75 + 4.0}]
        set right_gap [expr {[llength $right_nets] * 0.75 + 4.0}]
        gap_spines left [expr {-$axis_half - $left_gap + 2.0}] $left_nets
        gap_spines right [expr {$axis_half + 2.0}] $right_nets

        # the axis, from the bottom: cdn6, then bias and cmfb side by side, channels to the
        # left gap; cmfb's feeds pass over bias, which has no m4
        set y 0
        foreach floor $floors {
            set x [expr {-[floor_width $floor $space] / 2.0}]
            set height 0
            foreach name $floor {
                lassign [size_of [kind norton $name]] left bottom right top
                instance $name [expr {$x - $left}] [expr {$y - $bottom}] 0 left
                set x [expr {$x + $right - $left + $space}]
                set height [expr {max($height, $top - $bottom)}]
            }
            set y [expr {$y + $height + $space}]
        }

        # the two sides, from the bottom: cf_out with out_ab beyond it, cf_inv, cf_ab
        set y 0
        foreach pfloor $pfloors nfloor $nfloors {
            set pedge [expr {-$axis_half - $left_gap}]
            set nedge [expr {$axis_half + $right_gap}]
            set height 0
            foreach p $pfloor n $nfloor {
                lassign [size_of [kind norton $p]] left bottom right top
                instance $p [expr {$pedge + $left}] [expr {$y - $bottom}] 1 left
                instance $n [expr {$nedge - $left}] [expr {$y - $bottom}] 0 right
                keep_clear $p left
                keep_clear $n right
                set pedge [expr {$pedge - ($right - $left) - $space}]
                set nedge [expr {$nedge + ($right - $left) + $space}]
                set height [expr {max($height, $top - $bottom)}]
            }
            set y [expr {$y + $height + $space}]
        }

        # bridges over the axis
        foreach net $left_nets {
            if {[lsearch $right_nets $net] < 0} continue
            lassign $::top_reach(left,$net) low high
            set y [free_height {left right} [expr {$low + 2.0}] [expr {$high + 400.0}] 3.5]
            set a $::top_spine(left,$net)
            set b $::top_spine(right,$net)
            via m3 m5 $a $y
            via m3 m5 $b $y
            hwire m5 $a $b $y 1.6
            top_reach left $net $y
            top_reach right $net $y
        }

        foreach key [array names ::top_reach] {
            lassign [split $key ,] gap net
            lassign $::top_reach($key) low high
            vwire m3 $::top_spine($key) [expr {$low - 0.3}] [expr {$high + 0.3}]
        }

        # ports, and the inner nets that benches probe, labelled on the spines
        set number 1
        foreach port $::ports(norton) {
            set gap [expr {[info exists ::top_reach(left,$port)] ? "left" : "right"}]
            pin $port m3 $::top_spine($gap,$port) [lindex $::top_reach($gap,$port) 0] $number
            incr number
        }
        foreach net [lsort -unique [concat $left_nets $right_nets]] {
            if {[lsearch $::ports(norton) $net] >= 0} continue
            set gap [expr {[info exists ::top_reach(left,$net)] ? "left" : "right"}]
            set y [lindex $::top_reach($gap,$net) 0]
            set x $::top_spine($gap,$net)
            area [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
            label $net c m3
        }

        # inner nets of the blocks that benches probe, by the flat names of the extraction
        foreach {name net} {xcm CMS xcop cg xcon cg xfap GP xfap GN xfan GP xfan GN
                            xfip GP xfip GN xfin GP xfin GN xtrim G xtrim X} {
            lassign $::placed($name) block x y flip
            lassign $::net_at($block,$net) nx ny
            set px [expr {$flip ? $x - $nx : $x + $nx}]
            area [expr {$px - 0.05}] [expr {$y + $ny - 0.05}] [expr {$px + 0.05}] [expr {$y + $ny + 0.05}]
            label ${name}_$net c m3
        }
        lassign $::placed(xtrim) block x y flip
        foreach {net nx ny} $::inner($block) {
            set px [expr {$flip ? $x - $nx : $x + $nx}]
            area [expr {$px - 0.05}] [expr {$y + $ny - 0.05}] [expr {$px + 0.05}] [expr {$y + $ny + 0.05}]
            label xtrim_$net c m1
        }
    }
}
