# out_ab: class AB output stage with its Miller capacitor

proc out_ab {} {
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    cell out_ab {
        set edge [spines 0.5 0.7 {VSS VDD PB NB ABN ABP HZ HZN OUT oz}]
        set ::left [expr {$edge + 1.0}]
        set left $::left
        set x [expr {$left + 1.5}]

        # Cc: 3 x 3 MIM units of 23.535 um (the generator stops at 30 um)
        lassign [mim_array $x 0 23.535 23.535 3 3 $left] top_strap bottom_strap
        feed HZ $left $top_strap
        feed oz $left $bottom_strap

        # output NMOS and the I_ab sinks
        set bottom [expr {$top_strap + 2.0}]
        open_band p $bottom $x [mos_width 8 8]
        mos_row $nfet {w 8 l 8 nf 8} $x [next_row 8] {OUT VSS OUT VSS OUT VSS OUT VSS OUT} \
            {HZN HZN HZN HZN HZN HZN HZN HZN}
        mos_row $nfet {w 4 l 16 nf 2} $x [next_row 4] {HZN VSS HZN} {NB NB}
        band p VSS $left $bottom $::ring_right [expr {$::y + 0.3}]

        # MB in its own p-well over deep n-well and MA in its own n-well, bodies at their sources
        isolated_nmos $nfet {w 2 l 2} $x {HZ HZN@ring} {ABN} HZN [mos_width 2]
        isolated_pmos $plvt {w 2 l 2} $x {HZN HZ@ring} {ABP} HZ [mos_width 2]

        # output PMOS and the I_ab sources
        set bottom [expr {$::y + 3.0}]
        open_band n $bottom $x [mos_width 8 8]
        mos_row $plvt {w 8 l 8 nf 8} $x [next_row 8] {OUT VDD OUT VDD OUT VDD OUT VDD OUT} \
            {HZ HZ HZ HZ HZ HZ HZ HZ}
        mos_row $pfet {w 20 l 16 nf 2} $x [next_row 20] {HZ VDD HZ} {PB PB}
        band n VDD $left $bottom $::ring_right [expr {$::y + 0.3}]

        # Rz between OUT and the capacitor
        lassign [resistor_array $x [expr {$::y + 3.0}] 42.6 1] bars high low top
        via m1 m2 [lindex $bars 1] $low
        feed OUT [lindex $bars 1] $low
        via m1 m2 [lindex $bars 1] $high
        feed oz [lindex $bars 1] $high

        draw_spines
        set number 1
        foreach port {VDD VSS HZ OUT ABN ABP NB PB} {
            pin $port m3 $::spine($port) [lindex $::reach($port) 0] $number
            incr number
        }
    }
}
