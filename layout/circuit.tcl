# device sizes are read from the circuit files, so that a cell follows its schematic

proc read_circuit {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set subckt ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set subckt [lindex $words 1]
            set ::circuit($subckt) [dict create]
            set ::ports($subckt) [lrange $words 2 end]
        } elseif {$first eq ".ends"} {
            set subckt ""
        } elseif {$subckt ne "" && [string match x* $first]} {
            set nodes {}
            set params [dict create]
            foreach word [lrange $words 1 end] {
                if {[string first = $word] > 0} {
                    lassign [split $word =] key value
                    dict set params [string tolower $key] $value
                } else {
                    lappend nodes $word
                }
            }
            set model [lindex $nodes end]
            dict set ::circuit($subckt) [lindex $words 0] \
                [dict create model $model nodes [lrange $nodes 0 end-1] params $params]
        }
    }
}

proc part {subckt name} {
    if {![info exists ::circuit($subckt)] || ![dict exists $::circuit($subckt) $name]} {
        error "no device $name in $subckt"
    }
    dict get $::circuit($subckt) $name
}

proc size {subckt name key {default ""}} {
    set params [dict get [part $subckt $name] params]
    if {[dict exists $params $key]} {return [dict get $params $key]}
    if {$default ne ""} {return $default}
    error "$name in $subckt has no $key"
}

proc kind {subckt name} {
    dict get [part $subckt $name] model
}

# parallel devices of one size drawn as the fingers of one generator call, or one
# device cut into fingers; returns the generator's parameters
proc fingers {subckt names {cut 1}} {
    set w [size $subckt [lindex $names 0] w]
    set l [size $subckt [lindex $names 0] l]
    set type [kind $subckt [lindex $names 0]]
    set count 0
    foreach name $names {
        if {[kind $subckt $name] ne $type || [size $subckt $name w] != $w || [size $subckt $name l] != $l} {
            error "$names in $subckt differ in kind or size"
        }
        if {[size $subckt $name nf 1] != 1} {error "$name in $subckt has fingers of its own"}
        incr count [size $subckt $name m 1]
    }
    list w [format %g [expr {$w / double($cut)}]] l $l nf [expr {$count * $cut}]
}

# a subcircuit of devices in series with one gate, drawn as one generator call
proc series {subckt} {
    set names [dict keys $::circuit($subckt)]
    set params [fingers $subckt $names]
    dict set params nf [llength $names]
    return $params
}

# named devices in series with one gate
proc series_of {subckt names} {
    set params [fingers $subckt $names]
    dict set params nf [llength $names]
    return $params
}

proc series_kind {subckt} {
    kind $subckt [lindex [dict keys $::circuit($subckt)] 0]
}

# resistor units of one size; returns their length
proc resistor_length {subckt names} {
    set l [size $subckt [lindex $names 0] l]
    set w [size $subckt [lindex $names 0] w]
    foreach name $names {
        if {[size $subckt $name l] != $l || [size $subckt $name w] != $w} {
            error "$name in $subckt is not a unit of l=$l w=$w"
        }
    }
    return $l
}

# pairs of units that share a drain, each unit's source a net of its own
proc source_pairs {subckt names gate} {
    set segments {}
    foreach {a b} $names {
        lassign [dict get [part $subckt $a] nodes] drain - first
        lassign [dict get [part $subckt $b] nodes] - - second
        lappend segments [list [kind $subckt $a] [fingers $subckt [list $a $b]] \
            [list $first $drain $second] [list $gate $gate]]
    }
    return $segments
}

# each resistor's two nets, in the order of the names
proc resistor_ends {subckt names} {
    set ends {}
    foreach name $names {lappend ends [lrange [dict get [part $subckt $name] nodes] 0 1]}
    return $ends
}

# a MIM split into n x n equal units no wider than the generator's 30 um
proc mim_units {subckt name} {
    set w [size $subckt $name w]
    set l [size $subckt $name l]
    set n [expr {int(ceil(max($w, $l) / 30.0))}]
    list [format %.3f [expr {double($w) / $n}]] [format %.3f [expr {double($l) / $n}]] $n
}

# the spines drawn, the port spines over the cell's whole height so that the level
# above can reach them anywhere, and every port labelled in the schematic's order
proc finish {subckt} {
    set ::span($subckt) [draw_spines $::ports($subckt)]
    set ::m4_taken($subckt) $::m4_used
    set ::m4_area($subckt) $::m4_areas
    foreach net [array names ::reach] {
        set ::net_at($subckt,$net) [list $::spine($net) [lindex $::reach($net) 0]]
    }
    set number 1
    foreach port $::ports($subckt) {
        if {![info exists ::reach($port)]} {error "port $port of $subckt has no spine"}
        set ::port_x($subckt,$port) $::spine($port)
        pin $port m3 $::spine($port) [lindex $::reach($port) 0] $number
        incr number
    }
}
