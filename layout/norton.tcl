# builds every cell in the working folder (build/layout) and writes their GDS there

set here [file dirname [file normalize [info script]]]
source $here/draw.tcl
source $here/circuit.tcl
source $here/cdn6.tcl
source $here/out_ab.tcl
source $here/bias.tcl
source $here/cf_out.tcl
source $here/cmfb.tcl

crashbackups stop
drc off
snap internal

# stop with a failure on the first error, which Magic would otherwise only print
if {[catch {
    foreach block {bias cdn6 cf_out cmfb out_ab} {
        read_circuit [file join $here .. circuit $block.spice]
    }
    cdn6
    out_ab
    bias
    cf_out
    cmfb
    foreach block {bias cdn6 cf_out cmfb out_ab} {
        load $block
        gds write $block.gds
    }
} problem]} {
    puts stderr "layout: $problem"
    exit 1
}
quit -noprompt
