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

spevra::generator pair {params} {
    set defaults {
        kit ihp-sg13g2 name "" device nmos units 2 pattern "" dummies 1
        gate_a a drain_a da gate_b b drain_b db source s tie "" reach 0 labels 1
    }
    set o [spevra::options pair $defaults $params]
    spevra::device pair [dict get $o device]
    set units [spevra::whole pair units [dict get $o units]]
    set dummies [spevra::whole pair dummies [dict get $o dummies] 0]
    set pattern [dict get $o pattern]
    if {$pattern eq ""} {
        if {$units == 1} {
            set pattern AB
        } elseif {$units % 2 == 0} {
            set pattern [string repeat ABBA [expr {$units / 2}]]
        } else {
            spevra::fail pair "argument units: $units is odd, so give a pattern"
        }
    }
    if {![regexp {^[AB]+$} $pattern]} {
        spevra::fail pair "argument pattern: '$pattern' must hold only A and B"
    }
    foreach device {A B} {
        set count [regexp -all $device $pattern]
        if {$count != $units} {
            spevra::fail pair "argument pattern: '$pattern' has $count units of $device, not $units"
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
    for {set k 0} {$k < $dummies} {incr k} {
        set gates [linsert $gates 0 $tie]
        lappend gates $tie
        set sides [linsert $sides 0 bottom]
        lappend sides bottom
        set regions [spevra::dummy_regions $regions $tie]
    }

    return [spevra::row [dict create kit [dict get $o kit] name [dict get $o name] \
        device [dict get $o device] gates $gates regions $regions sides $sides \
        tracks [list $drain_b $source $drain_a] tie $tie reach [dict get $o reach] \
        labels [dict get $o labels]]]
}
