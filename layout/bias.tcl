# bias: IBIAS mirror and the class AB references

proc bias {} {
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    cell bias {
        set edge [spines 0.5 0.7 {VSS VDD NB PB ABN ABP nab1 pab1}]
        set ::left [expr {$edge + 1.0}]
        set left $::left
        set x [expr {$left + 1.5}]

        # IBIAS diodes, the PB and ABP sinks, and the lower ABN diode
        set bottom 0
        open_band p $bottom $x [mos_width 4 4]
        mos_row $nfet {w 1 l 4 nf 4} $x [next_row 1] {NB VSS NB VSS NB} {NB NB NB NB}
        mos_row $nfet {w 1 l 4 nf 2} $x [next_row 1] {PB VSS ABP@jog} {NB NB}
        mos_row $nfet {w 8 l 8} $x [next_row 8] {nab1 VSS@ring} {nab1}
        band p VSS $left $bottom $::ring_right [expr {$::y + 0.3}]

        # upper ABN diode, its body at its source
        isolated_nmos $nfet {w 2 l 2} $x {ABN nab1@ring} {ABN} nab1 [mos_width 2]

        # PB diode, the ABN source and the upper ABP diode
        set bottom $::y
        open_band n $bottom $x [mos_width 4 2]
        mos_row $pfet {w 1 l 4 nf 2} $x [next_row 1] {PB VDD ABN@jog} {PB PB}
        mos_row $plvt {w 8 l 8} $x [next_row 8] {pab1 VDD@ring} {pab1}
        band n VDD $left $bottom $::ring_right [expr {$::y + 0.3}]

        # lower ABP diode, its body at its source
        isolated_pmos $plvt {w 2 l 2} $x {ABP pab1@ring} {ABP} pab1 [mos_width 2]

        draw_spines
        set number 1
        foreach port {VDD VSS NB PB ABN ABP} {
            pin $port m3 $::spine($port) [lindex $::reach($port) 0] $number
            incr number
        }
    }
}
