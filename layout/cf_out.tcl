proc cf_out {} {
    set c cf_out
    cell cf_out {
        set edge [spines 0.5 0.75 {VSS VDD NB VB VC D HZ cg rt rd}]
        set ::left [expr {$edge + 1.0}]
        set left $::left
        set x [expr {$left + 1.5}]

        # the sink at D, the common gate, the regulating pair and its tail
        set sinks [fingers $c {xms1 xms2 xms3 xms4 xms5 xms6}]
        set pair [fingers $c {xmd xmr}]
        set tail [fingers $c {xmrt1 xmrt2}]
        set bottom 0
        open_band p $bottom $x [mos_width [dict get $sinks l] 6]
        mos_row [kind $c xms1] $sinks $x [next_row [dict get $sinks w]] {D VSS D VSS D VSS D} [lrepeat 6 NB]
        mos_row [kind $c xmcg] [fingers $c xmcg] $x [next_row [size $c xmcg w]] {HZ D} {cg}
        mos_row [kind $c xmd] $pair $x [next_row [dict get $pair w]] {cg rt rd} {D VB}
        mos_row [kind $c xmrt1] $tail $x [next_row [dict get $tail w]] {rt VSS rt} {NB NB}
        band p VSS $left $bottom $::ring_right [expr {$::y + 0.3}]

        # the pair's load and the source at HZ
        set load [fingers $c {xmrl1 xmrl2}]
        set sources [fingers $c {xmpt1 xmpt2 xmpt3 xmpt4 xmpt5 xmpt6 xmpt7 xmpt8}]
        set bottom [expr {$::y + 3.0}]
        open_band n $bottom $x [mos_width [dict get $sources l] 8]
        mos_row [kind $c xmrl1] $load $x [next_row [dict get $load w]] {rd VDD cg@jog} {rd rd}
        mos_row [kind $c xmpt1] $sources $x [next_row [dict get $sources w]] \
            {HZ VDD HZ VDD HZ VDD HZ VDD HZ} [lrepeat 8 VC]
        band n VDD $left $bottom $::ring_right [expr {$::y + 0.3}]

        # cg's capacitor to VSS, over the rows
        lassign [mim_units $c xccg] unit_w unit_l count
        mim_array $x [expr {$::y / 2.0}] $unit_w $unit_l $count $count cg VSS

        finish cf_out
    }
}
