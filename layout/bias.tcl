proc bias {} {
    set c bias
    cell bias {
        set edge [spines 0.5 0.75 {VSS VDD NB PB ABN ABP nab1 pab1 pbs pbu}]
        set ::left [expr {$edge + 1.0}]
        set left $::left
        set x [expr {$left + 1.5}]

        # IBIAS diodes, the PB and ABP sinks, the start-up's sink, inverter and pull-down,
        # and the lower ABN diode
        set diodes [fingers $c {xd1 xd2 xd3 xd4}]
        set sinks [fingers $c {xnp xnabp}]
        set halfsink [series_of $c {xss1 xss2}]
        set bottom 0
        open_band p $bottom $x [expr {max([mos_width [dict get $diodes l] 4], [mos_width [size $c xnab2 l]])}]
        mos_row [kind $c xd1] $diodes $x [next_row [dict get $diodes w]] {NB VSS NB VSS NB} [lrepeat 4 NB]
        mos_row [kind $c xnp] $sinks $x [next_row [dict get $sinks w]] {PB VSS ABP@jog} {NB NB}
        mos_row [kind $c xss1] $halfsink $x [next_row [dict get $halfsink w]] {pbs {} VSS@ring} {NB NB}
        mos_row [kind $c xin] [fingers $c xin] $x [next_row [size $c xin w]] {pbu VSS@ring} {pbs}
        mos_row [kind $c xpd] [fingers $c xpd] $x [next_row [size $c xpd w]] {PB VSS@ring} {pbu}
        mos_row [kind $c xnab2] [fingers $c xnab2] $x [next_row [size $c xnab2 w]] {nab1 VSS@ring} {nab1}
        band p VSS $left $bottom $::ring_right [expr {$::y + 0.3}]

        # upper ABN diode, its body at its source
        isolated_nmos [kind $c xnab1] [fingers $c xnab1] $x {ABN nab1@ring} {ABN} nab1 [mos_width [size $c xnab1 l]]

        # PB diode, the ABN source and the upper ABP diode
        set sources [fingers $c {xdp xpabn}]
        set bottom $::y
        open_band n $bottom $x [expr {max([mos_width [dict get $sources l] 2], [mos_width [size $c xpab1 l]])}]
        mos_row [kind $c xdp] $sources $x [next_row [dict get $sources w]] {PB VDD ABN@jog} {PB PB}
        mos_row [kind $c xsp] [fingers $c xsp] $x [next_row [size $c xsp w]] {pbs VDD@ring} {PB}
        mos_row [kind $c xiu] [fingers $c xiu] $x [next_row [size $c xiu w]] {pbu VDD@ring} {pbs}
        mos_row [kind $c xpab1] [fingers $c xpab1] $x [next_row [size $c xpab1 w]] {pab1 VDD@ring} {pab1}
        band n VDD $left $bottom $::ring_right [expr {$::y + 0.3}]

        # lower ABP diode, its body at its source
        isolated_pmos [kind $c xpab2] [fingers $c xpab2] $x {ABP pab1@ring} {ABP} pab1 [mos_width [size $c xpab2 l]]

        finish bias
    }
}
