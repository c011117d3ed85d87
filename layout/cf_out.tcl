proc cf_out {} {
    set c cf_out
    set sinks {xms1 xms2 xms3 xms4 xms5 xms6}
    set sources {xmpt1 xmpt2 xmpt3 xmpt4 xmpt5 xmpt6 xmpt7 xmpt8}
    set resistors {xrs1 xrs2 xrs3 xrs4 xrs5 xrs6 xrpt1 xrpt2 xrpt3 xrpt4 xrpt5 xrpt6 xrpt7 xrpt8}
    set degenerated {}
    foreach name $resistors {lappend degenerated [lindex [dict get [part $c $name] nodes] 0]}
    cell cf_out {
        set edge [spines 0.5 0.75 [concat {VSS VDD NB VB VC D HZ cg rt rd} $degenerated]]
        set ::left [expr {$edge + 1.0}]
        set left $::left
        set x [expr {$left + 1.5}]

        # the sink at D, the common gate, the regulating pair and its tail
        set sink_row [source_pairs $c $sinks NB]
        set pair [fingers $c {xmd xmr}]
        set tail [fingers $c {xmrt1 xmrt2}]
        set bottom 0
        open_band p $bottom $x [expr {max([row_width $sink_row], [mos_width [size $c xmcg l]], \
            [mos_width [dict get $pair l] 2])}]
        row $x [next_row [size $c xms1 w]] $sink_row
        mos_row [kind $c xmcg] [fingers $c xmcg] $x [next_row [size $c xmcg w]] {HZ D} {cg}
        mos_row [kind $c xmd] $pair $x [next_row [dict get $pair w]] {cg rt rd} {D VB}
        mos_row [kind $c xmrt1] $tail $x [next_row [dict get $tail w]] {rt VSS rt} {NB NB}
        band p VSS $left $bottom $::ring_right [expr {$::y + 0.3}]
        set east $::ring_right

        # the pair's load and the source at HZ
        set load [fingers $c {xmrl1 xmrl2}]
        set source_row [source_pairs $c $sources VC]
        set bottom [expr {$::y + 3.0}]
        open_band n $bottom $x [expr {max([row_width $source_row], [mos_width [dict get $load l] 2])}]
        mos_row [kind $c xmrl1] $load $x [next_row [dict get $load w]] {rd VDD cg@jog} {rd rd}
        row $x [next_row [size $c xmpt1 w]] $source_row
        band n VDD $left $bottom $::ring_right [expr {$::y + 0.3}]
        set east [expr {max($east, $::ring_right)}]

        # cg's capacitor to VSS, over the rows
        lassign [mim_units $c xccg] unit_w unit_l count
        mim_array $x [expr {$::y / 2.0}] $unit_w $unit_l $count $count cg VSS

        # the source resistors beside the bands, four bars each
        source_resistors [expr {$east + 3.0}] -0.8 [size $c xrs1 w] [resistor_length $c $resistors] 4 \
            [resistor_ends $c $resistors]

        finish cf_out
    }
}
