proc cmfb {} {
    set c cmfb
    cell cmfb {
        set edge [spines 0.5 0.75 {VSS VDD NB VCM VC OUTP OUTN CMS rr lg sc sr ct}]
        set ::left [expr {$edge + 1.0}]
        set left $::left
        set x [expr {$left + 1.5}]

        # the pair, common-centroid in four halves with a dummy at each end; the tail
        set pair [fingers $c xmc 2]
        if {$pair ne [fingers $c xmr 2]} {error "cmfb: the pair differs"}
        set type [kind $c xmc]
        set half [dict merge $pair {nf 2}]
        dict set half w [expr {[dict get $pair w] / 2.0}]
        set tail [fingers $c xmt]
        set bottom 0
        set halves [list \
            [list $type $half {VC sc VC} {CMS CMS}] \
            [list $type $half {rr sr rr} {VCM VCM}] \
            [list $type $half {rr sr rr} {VCM VCM}] \
            [list $type $half {VC sc VC} {CMS CMS}]]
        set columns {}
        for {set i 0} {$i < [dict get $tail nf]} {incr i} {lappend columns [expr {$i % 2 ? "VSS" : "ct"}]}
        lappend columns [expr {[dict get $tail nf] % 2 ? "VSS" : "ct"}]
        set tails [list [list [kind $c xmt] $tail $columns [lrepeat [dict get $tail nf] NB]]]
        open_band p $bottom $x [expr {max([row_width $halves 1], [row_width $tails])}]
        row $x [next_row [dict get $half w]] $halves 1
        row $x [next_row [dict get $tail w]] $tails
        band p VSS $left $bottom $::ring_right [expr {$::y + 0.3}]

        # mirror load, its gate at lg
        set loads [fingers $c {xmdc1 xmdc2 xmdc3 xmdc4}]
        set bottom [expr {$::y + 3.0}]
        open_band n $bottom $x [mos_width [dict get $loads l] 4]
        mos_row [kind $c xmdc1] $loads $x [next_row [dict get $loads w]] {VC VDD VC VDD VC} [lrepeat 4 lg]
        mos_row [kind $c xmdr1] [fingers $c {xmdr1 xmdr2 xmdr3 xmdr4}] $x [next_row [dict get $loads w]] \
            {rr VDD rr VDD rr} [lrepeat 4 rr]
        band n VDD $left $bottom $::ring_right [expr {$::y + 0.3}]

        # capacitors side by side over the rows: the sense pair to CMS, then cc from lg to VC;
        # the straps of cc pass above and below those of the sense pair
        lassign [mim_units $c xcsp] unit_w unit_l count
        if {$count != 1 || [mim_units $c xcsn] ne [mim_units $c xcsp]} {error "cmfb: sense capacitors of one unit each"}
        lassign [mim_units $c xcc] cc_w cc_l cc_count
        set sense [mim_extent $unit_w $unit_l 2 1]
        set load [mim_extent $cc_w $cc_l $cc_count $cc_count]
        set low [expr {min([lindex $sense 2], [lindex $load 2])}]
        set high [expr {max([lindex $sense 3], [lindex $load 3])}]
        set centre [expr {$::y / 2.0}]
        mim_array $x $centre $unit_w $unit_l 2 1 {OUTP OUTN} CMS \
            [expr {$high - [lindex $sense 3] + 1.5}] [expr {[lindex $sense 2] - $low + 1.5}]
        mim_array [expr {$x + [lindex $sense 1] - [lindex $sense 0] + 3.0}] $centre $cc_w $cc_l $cc_count $cc_count \
            lg VC [expr {$high - [lindex $load 3] + 4.5}] [expr {[lindex $load 2] - $low + 4.5}]

        # degeneration, one chain of eight bars each
        set l [resistor_length $c {xrdc xrdr}]
        lassign [resistor_array $x [expr {$::y + 3.0}] [size $c xrdc w] [expr {$l / 8.0}] {8 8}] \
            bars high low top ends
        lassign $ends chain_c chain_r
        head_feed sc [lindex $chain_c 0] [expr {$low - 0.6}]
        head_feed ct [lindex $chain_c 1] $low
        head_feed sr [lindex $chain_r 0] [expr {$low + 0.6}]
        head_feed ct [lindex $chain_r 1] $low

        # sense resistors, twenty bars each, beside the degeneration and raised so that
        # their feeds cross it between its heads
        set first_top $top
        set ::left [expr {$::ring_right + 1.0}]
        set l [resistor_length $c {xrsp xrsn}]
        set l_sense $l
        set bars_each 20
        lassign [resistor_array [expr {$::left + 1.5}] [expr {$low + 1.5}] [size $c xrsp w] \
            [format %.3f [expr {double($l) / $bars_each}]] [list $bars_each $bars_each]] bars high low top ends
        set sense_top $top
        lassign $ends chain_p chain_n
        head_feed OUTP [lindex $chain_p 0] [expr {$low - 0.6}]
        head_feed CMS [lindex $chain_p 1] $low
        head_feed OUTN [lindex $chain_n 0] [expr {$low + 0.6}]
        head_feed CMS [lindex $chain_n 1] $low

        # rb in bars of the sense length, beside the sense resistors and raised again
        set ::left [expr {$::ring_right + 1.0}]
        set l [resistor_length $c xrb]
        set bars_b [expr {round($l / ($l_sense / $bars_each))}]
        lassign [resistor_array [expr {$::left + 1.5}] [expr {$low + 1.5}] [size $c xrb w] \
            [format %.3f [expr {double($l) / $bars_b}]] [list $bars_b]] bars high low top ends
        set ::left $left
        set ::y [expr {max($first_top, $sense_top, $top)}]
        lassign [lindex $ends 0] first_b last_b side
        head_feed rr $first_b [expr {$low - 0.6}]
        if {$side eq "bottom"} {
            head_feed lg $last_b [expr {$low + 0.6}]
        } else {
            head_feed lg $last_b [expr {$high - 0.6}]
        }

        finish cmfb
    }
}
