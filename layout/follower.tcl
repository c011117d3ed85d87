# copy 0 is the core's push-pull; halves of every copy sit symmetric about the middle
proc copy_order {copies} {
    set outer {}
    for {set k $copies} {$k >= 1} {incr k -1} {lappend outer $k}
    set half [concat [lrange $outer 0 end-1] 0 [lindex $outer end]]
    return [concat $half [lreverse $half]]
}

# cf_ab and cf_inv: cf_core drawn inside each, so that the wrapper's push-pull copies are
# interdigitated with the core's own push-pull
proc follower {name} {
    set core cf_core
    set copies {}
    foreach part [dict keys $::circuit($name)] {
        if {[regexp {^xmp(\d+)$} $part -> k]} {lappend copies $k}
    }
    set copies [lsort -integer $copies]
    set count [llength $copies]

    # drains of the copies
    set drain(0) X
    foreach k $copies {set drain($k) [lindex [dict get [part $name xmp$k] nodes] 0]}

    # damping: resistors and capacitors of the wrapper or the core, each drawn if present
    set resistors {}
    foreach part {xrz xrt} {
        if {[dict exists $::circuit($name) $part]} {lappend resistors $part}
    }
    set capacitors {}
    foreach part {xcx xcgg xcz xct} {
        foreach subckt [list $name $core] {
            if {[dict exists $::circuit($subckt) $part]} {
                lappend capacitors $subckt $part
                break
            }
        }
    }

    cell $name {
        set nets {VSS VDD NB PB ABN ABP VB X GP GN ea tail sl1 sl2 smp0 smn0}
        foreach part $resistors {lappend nets [lindex [dict get [part $name $part] nodes] 1]}
        foreach k $copies {lappend nets $drain($k) smp$k smn$k}
        set edge [spines 0.5 0.75 $nets]
        set ::left [expr {$edge + 1.0}]
        set left $::left
        set x [expr {$left + 1.5}]

        # error pair interdigitated ABBA on one diffusion, dummies at its ends
        set pair [fingers $core xmx 10]
        if {$pair ne [fingers $core xmv 10]} {error "$name: the error pair differs"}
        set columns {}
        for {set i 0} {$i <= 20} {incr i} {
            if {$i % 2} {
                lappend columns tail
            } else {
                lappend columns [expr {($i / 2) % 2 ? "GP" : "ea"}]
            }
        }
        set gates {}
        for {set i 0} {$i < 20} {incr i} {
            lappend gates [expr {(($i + 1) / 2) % 2 ? "VB" : "X"}]
        }
        dict set pair nf 20
        set segment [list [list [kind $core xmx] $pair $columns $gates]]
        set tail [fingers $core xmt]
        set tail_columns {}
        for {set i 0} {$i <= [dict get $tail nf]} {incr i} {lappend tail_columns [expr {$i % 2 ? "VSS" : "tail"}]}
        set sinks [fingers $core {xmbl1 xmbl2}]
        set stacks [fingers $core {xmbs1 xmbt1 xmbu1 xmbs2 xmbt2 xmbu2}]
        set pushpull [dict merge [fingers $core xmn0 2] {nf 1}]
        set halves {}
        foreach k [copy_order $count] {
            lappend halves [list [kind $core xmn0] $pushpull [list $drain($k) smn$k] {GN}]
        }
        set bottom 0
        open_band p $bottom $x [expr {max([row_width $segment 1], [row_width $halves 1], \
            [mos_width [dict get $tail l] [dict get $tail nf]], [mos_width [dict get $stacks l] 6])}]
        row $x [next_row [dict get $pair w]] $segment 1
        mos_row [kind $core xmt] $tail $x [next_row [dict get $tail w]] $tail_columns [lrepeat [dict get $tail nf] NB]
        mos_row [kind $core xmbl1] $sinks $x [next_row [dict get $sinks w]] {ea VSS GP@jog} {NB NB}
        # the I_ab sinks, two stacks of three back to back on one diffusion
        mos_row [kind $core xmbs1] $stacks $x [next_row [dict get $stacks w]] \
            {GN "" "" VSS "" "" GN} [lrepeat 6 NB]
        row $x [next_row [dict get $pushpull w]] $halves 1
        band p VSS $left $bottom $::ring_right [expr {$::y + 0.3}]

        # the floating pair, bodies at their sources
        isolated_nmos [kind $core xmb] [fingers $core xmb] $x {GP GN@ring} {ABN} GN [mos_width [size $core xmb l]]
        isolated_pmos [kind $core xma] [fingers $core xma] $x {GN GP@ring} {ABP} GP [mos_width [size $core xma l]]

        # loads interdigitated ABBA, the I_ab sources, and the PMOS push-pull with its copies
        set load [fingers $core xml1 2]
        if {$load ne [fingers $core xml2 2]} {error "$name: the loads differ"}
        dict set load nf 2
        dict set load w [expr {[dict get $load w] / 2.0}]
        set loads [list \
            [list [kind $core xml1] $load {ea sl1 ea} {ea ea}] \
            [list [kind $core xml2] $load {GP sl2 GP} {ea ea}] \
            [list [kind $core xml2] $load {GP sl2 GP} {ea ea}] \
            [list [kind $core xml1] $load {ea sl1 ea} {ea ea}]]
        set sources [fingers $core {xmab1 xmab2}]
        set pushpull [dict merge [fingers $core xmp0 2] {nf 1}]
        set halves {}
        foreach k [copy_order $count] {
            lappend halves [list [kind $core xmp0] $pushpull [list $drain($k) smp$k] {GP}]
        }
        set bottom [expr {$::y + 3.0}]
        open_band n $bottom $x [expr {max([row_width $loads 1], [row_width $halves 1], \
            [mos_width [dict get $sources l] 2])}]
        row $x [next_row [dict get $load w]] $loads 1
        mos_row [kind $core xmab1] $sources $x [next_row [dict get $sources w]] {GP VDD GP} {PB PB}
        row $x [next_row [dict get $pushpull w]] $halves 1
        band n VDD $left $bottom $::ring_right [expr {$::y + 0.3}]

        # capacitors side by side over the rows; the straps of each array pass above and
        # below those on its left
        set arrays {}
        set low 0
        set high 0
        foreach {subckt capacitor} $capacitors {
            lassign [dict get [part $subckt $capacitor] nodes] top bottom
            lassign [mim_units $subckt $capacitor] unit_w unit_l units
            set extent [mim_extent $unit_w $unit_l $units $units]
            lappend arrays [list $unit_w $unit_l $units $extent $top $bottom]
            set low [expr {min($low, [lindex $extent 2])}]
            set high [expr {max($high, [lindex $extent 3])}]
        }
        set centre [expr {$::y / 2.0}]
        set position $x
        set lift 1.5
        foreach array $arrays {
            lassign $array unit_w unit_l units extent top bottom
            lassign $extent west east a b
            mim_array $position $centre $unit_w $unit_l $units $units $top $bottom \
                [expr {$high - $b + $lift}] [expr {$a - $low + $lift}]
            set position [expr {$position + $east - $west + 3.0}]
            set lift [expr {$lift + 1.5}]
        }

        # the loads' and the push-pull's degeneration in one array of equal bars
        set short [size $core xrmp0 l]
        set bar [expr {$short / ceil($short / 90.0)}]
        set chains {}
        set ends {}
        foreach {part subckt first last} [list xrl1 $core VDD sl1 xrl2 $core VDD sl2] {
            lappend chains [expr {round([size $subckt $part l] / $bar)}]
            lappend ends [list $first $last]
        }
        foreach k [concat 0 $copies] {
            set subckt [expr {$k ? $name : $core}]
            lappend chains [expr {round([size $subckt xrmp$k l] / $bar)}]
            lappend ends [list smp$k VDD]
            lappend chains [expr {round([size $subckt xrmn$k l] / $bar)}]
            lappend ends [list smn$k VSS]
        }
        set drops 0
        foreach chain $chains {incr drops [expr {$chain % 2 ? 1 : 2}]}
        lassign [resistor_array $x [expr {$::y + 3.0}] 1.41 [format %.3f $bar] $chains $drops] \
            bars high low top found
        set drop 1
        set vdd_top 0
        foreach chain $found nets $ends {
            lassign $chain first_x last_x side
            lassign $nets first last
            head_drop $first $first_x $low $drop
            incr drop
            if {$side eq "bottom"} {
                head_drop $last $last_x $low $drop
                incr drop
            } elseif {$last eq "VSS"} {
                vwire m1 $last_x $high $top 0.5
            } else {
                via m1 m2 $last_x $high
                set vdd_top [expr {max($vdd_top, $last_x)}]
            }
        }
        if {$vdd_top} {feed VDD $vdd_top $high}

        # each damping resistor in two bars beside the array, raised so that its feeds
        # cross the array between its heads, where it has no m2, and beside the one before
        set main_top $top
        foreach part $resistors {
            lassign [dict get [part $name $part] nodes] first_net last_net
            set ::left [expr {$::ring_right + 1.0}]
            lassign [resistor_array [expr {$::left + 1.5}] [expr {$low + 1.5}] [size $name $part w] \
                [expr {[size $name $part l] / 2.0}] {2}] bars high low top found
            set ::left $left
            lassign [lindex $found 0] first_x last_x
            head_feed $first_net $first_x [expr {$low - 0.6}]
            head_feed $last_net $last_x [expr {$low + 0.6}]
            set main_top [expr {max($main_top, $top)}]
        }
        set ::y $main_top

        finish $name
    }
}
