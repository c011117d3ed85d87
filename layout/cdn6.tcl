proc cdn6 {} {
    set c cdn6
    set unit [series cdn6_nu]
    set unit_kind [series_kind cdn6_nu]
    set diode [series cdn6_du]
    set diode_kind [series_kind cdn6_du]
    set mirror [series cdn6_pu]
    set mirror_kind [series_kind cdn6_pu]
    cell cdn6 {
        set nets {VSS VDD VCM NB PB A B T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B
                  G X VG D2 TL L5 L4 L3 Y L2 L1 L0 LT}
        set edge [spines 0.5 0.75 $nets]
        set ::left [expr {$edge + 1.0}]
        set left $::left
        set x [expr {$left + 1.5}]

        # level 1 mirror-symmetric about the VG diodes in the middle row, a dummy at each end
        set bottom 0
        open_band p $bottom $x [mos_width [dict get $unit l] [dict get $unit nf]]
        set inner [lrepeat [expr {[dict get $unit nf] - 1}] ""]
        set gates [lrepeat [dict get $unit nf] VG]
        set pair [dict replace $diode nf [expr {2 * [dict get $diode nf]}]]
        set half [lrepeat [expr {[dict get $diode nf] - 1}] ""]
        set offset [expr {([mos_width [dict get $unit l] [dict get $unit nf]] \
            - [row_width [list [list $diode_kind $pair]] 1]) / 2.0}]
        dummy_row $unit_kind $unit $x [next_row 1]
        foreach drain {L5 L4 L5 L3 VG Y L5 L4 L5} {
            if {$drain eq "VG"} {
                # both diode units in one call sharing their source, centred under the units
                mos_row $diode_kind $pair [expr {$x + $offset}] [next_row [dict get $diode w]] \
                    [list VG {*}$half VSS {*}$half VG] [lrepeat [dict get $pair nf] VG] 1
            } else {
                mos_row $unit_kind $unit $x [next_row [dict get $unit w]] [list $drain {*}$inner VSS@ring] $gates
            }
        }
        dummy_row $unit_kind $unit $x [next_row 1]
        band p VSS $left $bottom $::ring_right [expr {$::y + 0.3}]

        # level 2 with a dummy finger at each end, the switches, the reference amplifier's
        # NMOS and the inverters' NMOS
        set level2 [fingers $c {xs1 xs2 xs3 xs4 xs5 xs6 xs7 xs8}]
        set bottom [expr {$::y + 3.0}]
        open_band p $bottom $x [mos_width [dict get $level2 l] 8 1]
        mos_row [kind $c xs1] $level2 $x [next_row [dict get $level2 w]] {L0 Y L2 Y L1 Y L2 Y LT} \
            [lrepeat 8 VG] 1
        foreach bit {5 4 3 2 1 0} {
            set pair [fingers $c [list xsa$bit xsb$bit]]
            mos_row [kind $c xsa$bit] $pair $x [next_row [dict get $pair w]] \
                [list A L$bit B@jog] [list T${bit}B T$bit]
        }
        mos_row [kind $c xst] [fingers $c xst] $x [next_row [size $c xst w]] {A LT} {VDD}
        mos_row [kind $c xmt] [fingers $c xmt] $x [next_row [size $c xmt w]] {TL VSS@ring} {NB}
        mos_row [kind $c xm1] [fingers $c {xm1 xm2}] $x [next_row [size $c xm1 w]] {G TL D2} {VCM X}
        mos_row [kind $c xms] [fingers $c xms] $x [next_row [size $c xms w]] {G X} {VCM}
        foreach bit {5 4 3 2 1 0} {
            mos_row [kind $c xin$bit] [fingers $c xin$bit] $x [next_row [size $c xin$bit w]] \
                [list T${bit}B VSS@ring] [list T$bit]
        }
        band p VSS $left $bottom $::ring_right [expr {$::y + 0.3}]

        # PMOS mirror: 15 units into X and 8 into VG, mirror-symmetric, a dummy at each end
        set bottom [expr {$::y + 3.0}]
        open_band n $bottom $x [mos_width [dict get $mirror l] [dict get $mirror nf]]
        set inner [lrepeat [expr {[dict get $mirror nf] - 1}] ""]
        set gates [lrepeat [dict get $mirror nf] G]
        dummy_row $mirror_kind $mirror $x [next_row [dict get $mirror w]]
        foreach drain {X VG X X VG X X VG X X VG X VG X X VG X X VG X X VG X} {
            mos_row $mirror_kind $mirror $x [next_row [dict get $mirror w]] [list $drain {*}$inner VDD@ring] $gates
        }
        dummy_row $mirror_kind $mirror $x [next_row [dict get $mirror w]]
        mos_row [kind $c xm3] [fingers $c {xm3 xm4}] $x [next_row [size $c xm3 w]] {D2 VDD G@jog} {D2 D2}
        foreach bit {5 4 3 2 1 0} {
            mos_row [kind $c xip$bit] [fingers $c xip$bit] $x [next_row [size $c xip$bit w]] \
                [list T${bit}B VDD@ring] [list T$bit]
        }
        band n VDD $left $bottom $::ring_right [expr {$::y + 0.3}]

        # R_T: its units in series from X to VSS
        set units {}
        for {set i 1} {$i <= 53} {incr i} {lappend units xrt$i}
        lassign [resistor_array $x [expr {$::y + 3.0}] 1.41 [resistor_length $c $units] 53] bars high low top
        vwire m1 [lindex $bars 53] $high $top 0.5
        via m1 m2 [lindex $bars 1] $low
        feed X [lindex $bars 1] $low

        # R_T's inner nodes at their straps, for the benches' wire loads
        set ::inner(cdn6) {}
        for {set s 0} {$s < 52} {incr s} {
            set sx [expr {([lindex $bars [expr {$s + 1}]] + [lindex $bars [expr {$s + 2}]]) / 2.0}]
            lappend ::inner(cdn6) r[expr {$s + 1}] $sx [expr {$s % 2 ? $low : $high}]
        }

        # PB has no load here
        reach PB 0
        finish cdn6
    }
}
