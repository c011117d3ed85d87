# cdn6: trim current-division network

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

# the series stacks of cdn6_nu and cdn6_pu, each one generator call with its gates strapped
set nu {w 1 l 20 nf 8}
set pu {w 0.8 l 20 nf 2}

proc cdn6 {} {
    global nfet nlvt pfet plvt nu pu
    cell cdn6 {
        set nets {VSS VDD VCM NB PB A B T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B
                  G X VG D2 TL L5 L4 L3 Y L2 L1 L0 LT}
        set edge [spines 0.5 0.7 $nets]
        set ::left [expr {$edge + 1.0}]
        set left $::left
        set x [expr {$left + 1.5}]

        # level 1 and the VG replica, mirror-symmetric, with a dummy at each end
        set bottom 0
        open_band p $bottom $x [mos_width 20 8]
        dummy_row $nfet $nu $x [next_row 1]
        foreach drain {VG L5 VG L4 VG L5 VG L3 Y VG L5 VG L4 VG L5 VG} {
            mos_row $nfet $nu $x [next_row 1] [list $drain "" "" "" "" "" "" "" VSS@ring] \
                {VG VG VG VG VG VG VG VG}
        }
        dummy_row $nfet $nu $x [next_row 1]
        band p VSS $left $bottom $::ring_right [expr {$::y + 0.3}]

        # level 2, switches, the reference amplifier's NMOS and the inverters' NMOS
        set bottom [expr {$::y + 3.0}]
        open_band p $bottom $x [mos_width 8 8 1]
        mos_row $nlvt {w 8 l 8 nf 8} $x [next_row 8] {L0 Y L2 Y L1 Y L2 Y LT} \
            {VG VG VG VG VG VG VG VG} 1
        foreach bit {5 4 3 2 1 0} {
            mos_row $nlvt {w 1 l 0.5 nf 2} $x [next_row 1] [list A L$bit B@jog] [list T${bit}B T$bit]
        }
        mos_row $nlvt {w 1 l 0.5} $x [next_row 1] {A LT} {VDD}
        mos_row $nfet {w 0.5 l 16} $x [next_row 0.5] {TL VSS@ring} {NB}
        mos_row $nlvt {w 4 l 4 nf 2} $x [next_row 4] {G TL D2} {VCM X}
        mos_row $nfet {w 2 l 1} $x [next_row 2] {G X} {VCM}
        foreach bit {5 4 3 2 1 0} {
            mos_row $nfet {w 0.42 l 0.5} $x [next_row 0.42] [list T${bit}B VSS@ring] [list T$bit]
        }
        band p VSS $left $bottom $::ring_right [expr {$::y + 0.3}]

        # PMOS mirror: 16 units into X and 8 into VG, mirror-symmetric, dummies at the ends
        set bottom [expr {$::y + 3.0}]
        open_band n $bottom $x [mos_width 20 2]
        dummy_row $plvt $pu $x [next_row 0.8]
        foreach drain {X VG X X VG X X VG X X VG X X VG X X VG X X VG X X VG X} {
            mos_row $plvt $pu $x [next_row 0.8] [list $drain "" VDD@ring] {G G}
        }
        dummy_row $plvt $pu $x [next_row 0.8]
        mos_row $plvt {w 1.2 l 8 nf 2} $x [next_row 1.2] {D2 VDD G@jog} {D2 D2}
        foreach bit {5 4 3 2 1 0} {
            mos_row $pfet {w 1 l 0.5} $x [next_row 1] [list T${bit}B VDD@ring] [list T$bit]
        }
        band n VDD $left $bottom $::ring_right [expr {$::y + 0.3}]

        # R_T: 53 units in series from X to VSS
        lassign [resistor_array $x [expr {$::y + 3.0}] 85.635 53] bars high low top
        vwire m1 [lindex $bars 53] $high $top 0.5
        via m1 m2 [lindex $bars 1] $low
        feed X [lindex $bars 1] $low

        # PB has no load here
        reach PB 0
        draw_spines
        set number 1
        foreach port {VDD VSS VCM A B T0 T1 T2 T3 T4 T5 NB PB} {
            pin $port m3 $::spine($port) [lindex $::reach($port) 0] $number
            incr number
        }
    }
}
