proc out_ab {} {
    set c out_ab
    cell out_ab {
        set edge [spines 0.5 0.75 {VSS VDD PB NB ABN ABP HZ HZN OUT oz sbs1 sbs2}]
        set ::left [expr {$edge + 1.0}]
        set left $::left
        set x [expr {$left + 1.5}]

        # output NMOS in eight fingers and the I_ab sinks
        set output [fingers $c xmno 8]
        set sinks [source_pairs $c {xmbs1 xmbs2} NB]
        set bottom 0
        open_band p $bottom $x [expr {max([mos_width [size $c xmno l] 8], [row_width $sinks])}]
        mos_row [kind $c xmno] $output $x [next_row [dict get $output w]] \
            {OUT VSS OUT VSS OUT VSS OUT VSS OUT} [lrepeat 8 HZN]
        row $x [next_row [size $c xmbs1 w]] $sinks
        band p VSS $left $bottom $::ring_right [expr {$::y + 0.3}]
        set east $::ring_right

        # MB in its own p-well over deep n-well and MA in its own n-well, bodies at their sources
        isolated_nmos [kind $c xmb] [fingers $c xmb] $x {HZ HZN@ring} {ABN} HZN [mos_width [size $c xmb l]]
        isolated_pmos [kind $c xma] [fingers $c xma] $x {HZN HZ@ring} {ABP} HZ [mos_width [size $c xma l]]

        # output PMOS in eight fingers and the I_ab sources
        set output [fingers $c xmpo 8]
        set sources [fingers $c {xmab1 xmab2}]
        set bottom [expr {$::y + 3.0}]
        open_band n $bottom $x [expr {max([mos_width [size $c xmpo l] 8], [mos_width [dict get $sources l] 2])}]
        mos_row [kind $c xmpo] $output $x [next_row [dict get $output w]] \
            {OUT VDD OUT VDD OUT VDD OUT VDD OUT} [lrepeat 8 HZ]
        mos_row [kind $c xmab1] $sources $x [next_row [dict get $sources w]] {HZ VDD HZ} {PB PB}
        band n VDD $left $bottom $::ring_right [expr {$::y + 0.3}]
        set east [expr {max($east, $::ring_right)}]

        # Cc as n x n MIM units over the rows
        lassign [mim_units $c xcc] unit_w unit_l count
        mim_array $x [expr {$::y / 2.0}] $unit_w $unit_l $count $count HZ oz

        # Rz between OUT and the capacitor
        lassign [resistor_array $x [expr {$::y + 3.0}] 1.41 [resistor_length $c xrz] 1] bars high low top
        via m1 m2 [lindex $bars 1] $low
        feed OUT [lindex $bars 1] $low
        via m1 m2 [lindex $bars 1] $high
        feed oz [lindex $bars 1] $high

        # the sinks' source resistors beside the bands, four bars each
        source_resistors [expr {$east + 3.0}] -0.8 [size $c xrbs1 w] [resistor_length $c {xrbs1 xrbs2}] 4 \
            [resistor_ends $c {xrbs1 xrbs2}]

        finish out_ab
    }
}
