proc size_of {cell} {
    load $cell
    select top cell
    lassign [box values] left bottom right top
    set scale [cif scale out]
    load $::current
    list [expr {$left * $scale}] [expr {$bottom * $scale}] [expr {$right * $scale}] [expr {$top * $scale}]
}

# the blocks in a mirror-symmetric floorplan, P side left and N side right, with cmfb,
# bias and cdn6 on the axis; each P-side block is flipped so that its spines face the
# axis, as the N side's do.  Not wired yet.
proc norton {} {
    cell norton {
        set gap 10.0

        # the axis, from the bottom: cdn6, bias, cmfb
        set y 0
        foreach block {cdn6 bias cmfb} {
            lassign [size_of $block] left bottom right top
            place $block [expr {-($left + $right) / 2.0}] [expr {$y - $bottom}]
            set y [expr {$y + $top - $bottom + $gap}]
        }
        set axis_half 0
        foreach block {cdn6 bias cmfb} {
            lassign [size_of $block] left bottom right top
            set axis_half [expr {max($axis_half, ($right - $left) / 2.0)}]
        }

        # the two sides, from the bottom: out_ab, cf_out, cf_inv, cf_ab
        set y 0
        foreach block {out_ab cf_out cf_inv cf_ab} {
            lassign [size_of $block] left bottom right top
            set inner [expr {$axis_half + $gap}]
            place $block [expr {$inner - $left}] [expr {$y - $bottom}]
            place $block [expr {-$inner + $left}] [expr {$y - $bottom}] h
            set y [expr {$y + $top - $bottom + $gap}]
        }
    }
}
