# run in build/layout: every cell is saved there and written into norton.gds

set here [file dirname [file normalize [info script]]]
source $here/draw.tcl
source $here/circuit.tcl
source $here/cdn6.tcl
source $here/out_ab.tcl
source $here/bias.tcl
source $here/cf_out.tcl
source $here/cmfb.tcl
source $here/follower.tcl
source $here/floorplan.tcl

crashbackups stop
drc off
snap internal

# stop with a failure on the first error, which Magic would otherwise only print
if {[catch {
    foreach block {bias cdn6 cf_ab cf_core cf_inv cf_out cmfb norton out_ab} {
        read_circuit [file join $here .. circuit $block.spice]
    }
    cdn6
    out_ab
    bias
    cf_out
    cmfb
    follower cf_ab
    follower cf_inv
    norton

    # one GDS of every cell, written once: a cell that Magic writes into a second GDS
    # in the same session can lose generated layers (the rpm of a shared resistor cell)
    load norton
    gds write norton.gds
} problem]} {
    puts stderr "layout: $problem"
    exit 1
}
quit -noprompt
