# regions of a pattern on one diffusion
proc spevra::pair_regions {sequence source drain_a drain_b} {
    foreach start [list $source first_drain] {
        set regions {}
        set ok 1
        set left $start
        foreach device [split $sequence ""] {
            set drain [expr {$device eq "A" ? $drain_a : $drain_b}]
            if {$left eq "first_drain"} {set left $drain}
            if {![llength $regions]} {lappend regions $left}
            if {$left eq $source} {
                set right $drain
            } elseif {$left eq $drain} {
                set right $source
            } else {
                set ok 0
                break
            }
            lappend regions $right
            set left $right
        }
        if {$ok} {return $regions}
    }
    return {}
}

# a pair of rows or more is a 2-D cross: every second row has A and B
# exchanged, and each row holds units / rows of each device
spevra::generator pair {params} {
    set defaults {
        kit ihp-sg13g2 name "" device nmos units 2 pattern "" dummies 1 rows 1
        gate_a a drain_a da gate_b b drain_b db source s tie "" reach 0 labels 1
    }
    set o [spevra::options pair $defaults $params]
    spevra::device pair [dict get $o device]
    set units [spevra::whole pair units [dict get $o units]]
    set dummies [spevra::whole pair dummies [dict get $o dummies] 0]
    set rows [spevra::whole pair rows [dict get $o rows]]
    if {$rows > 1 && $rows % 2} {
        spevra::fail pair "argument rows: $rows is odd, so the cross would be off centre"
    }
    if {$units % $rows} {
        spevra::fail pair "argument rows: $units units of each device don't split into $rows rows"
    }
    set row_units [expr {$units / $rows}]
    set pattern [dict get $o pattern]
    if {$pattern eq ""} {
        if {$row_units == 1} {
            set pattern AB
        } elseif {$row_units % 2 == 0} {
            set pattern [string repeat ABBA [expr {$row_units / 2}]]
        } else {
            spevra::fail pair "argument units: [expr {$rows > 1 ? "$row_units a row" : $units}] is odd, so give a pattern"
        }
    }
    if {![regexp {^[AB]+$} $pattern]} {
        spevra::fail pair "argument pattern: '$pattern' must hold only A and B"
    }
    foreach device {A B} {
        set count [regexp -all $device $pattern]
        if {$count != $row_units} {
            spevra::fail pair "argument pattern: '$pattern' has $count units of $device, not $row_units"
        }
    }

    set source [dict get $o source]
    set drain_a [dict get $o drain_a]
    set drain_b [dict get $o drain_b]
    set tie [dict get $o tie]
    if {[llength [lsort -unique [list $source $drain_a $drain_b]]] != 3} {
        spevra::fail pair "arguments source, drain_a, drain_b: nets must differ"
    }
    if {$dummies > 0 && $tie eq ""} {
        spevra::fail pair "argument tie: dummies need a net for their gates"
    }
    set unit_regions [spevra::pair_regions $pattern $source $drain_a $drain_b]
    if {![llength $unit_regions]} {
        spevra::fail pair "argument pattern: '$pattern' can't share one diffusion with a common source"
    }
    if {$rows == 1} {
        return [spevra::row [spevra::pair_row $o $pattern $unit_regions [dict get $o name] [dict get $o labels]]]
    }

    # cross: rows stacked, every net but the tie on one metal3 line; the
    # dummies' tie is left to reach, as in a single row
    set name [dict get $o name]
    if {$name eq ""} {
        spevra::fail pair "argument name: a cell name is needed"
    }
    set swapped [string map {A B B A} $pattern]
    set cells {}
    for {set r 0} {$r < $rows} {incr r} {
        set row_pattern [expr {$r % 2 ? $swapped : $pattern}]
        set regions [spevra::pair_regions $row_pattern $source $drain_a $drain_b]
        lappend cells [spevra::row [spevra::pair_row $o $row_pattern $regions ${name}_row$r 0]]
    }
    set levels {}
    foreach cell $cells {
        lappend levels [list $cell 0]
    }
    lassign [spevra::stack_rows $levels 0.0 $spevra::row_gap] placed top
    spevra::new_cell $name
    foreach cell $placed {
        spevra::place {*}$cell
    }
    lassign [spevra::route $placed [list [dict get $o gate_a] [dict get $o gate_b] \
        $drain_a:track $drain_b:track $source:track]] ports
    if {[dict get $o labels]} {
        dict for {net port} $ports {
            spevra::line_pin $net $port
        }
    }
    set spevra::geometry($name) [dict create rows $placed ports $ports \
        width [spevra::geometry [lindex $cells 0] width] \
        bbox [list 0 [lindex [spevra::geometry [lindex $cells 0] bbox] 1] \
            [spevra::geometry [lindex $cells 0] width] $top]]
    return $name
}

# row parameters of one pair pattern with its dummies
proc spevra::pair_row {o pattern unit_regions name labels} {
    set tie [dict get $o tie]
    set gates {}
    set sides {}
    foreach device [split $pattern ""] {
        if {$device eq "A"} {
            lappend gates [dict get $o gate_a]
            lappend sides top
        } else {
            lappend gates [dict get $o gate_b]
            lappend sides bottom
        }
    }
    set regions $unit_regions
    for {set k 0} {$k < [dict get $o dummies]} {incr k} {
        set gates [linsert $gates 0 $tie]
        lappend gates $tie
        set sides [linsert $sides 0 bottom]
        lappend sides bottom
        set regions [spevra::dummy_regions $regions $tie]
    }
    return [dict create kit [dict get $o kit] name $name \
        device [dict get $o device] gates $gates regions $regions sides $sides \
        tracks [list [dict get $o drain_b] [dict get $o source] [dict get $o drain_a]] tie $tie reach [dict get $o reach] \
        labels $labels]
}
