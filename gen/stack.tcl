# stacks along one row
# Each stack is {source drain gates sides}, gates from the source end. A
# stack turns round where that lets it share a region with the one before,
# and the diffusion breaks where neither end fits.
proc spevra::join_stacks {stacks tie dummies} {
    set gates {}
    set regions {}
    set sides {}
    set previous ""
    set index 0
    foreach stack $stacks {
        lassign $stack source drain stack_gates stack_sides
        set next [lrange [lindex $stacks [expr {$index + 1}]] 0 1]
        incr index

        # the first stack faces the second with the end they share
        if {$previous eq "" && $source ni $next && $drain in $next} {
            set left $source
            set right $drain
        } elseif {$previous eq "" && $source in $next && $drain ni $next} {
            set left $drain
            set right $source
            set stack_gates [lreverse $stack_gates]
            set stack_sides [lreverse $stack_sides]
        } elseif {$previous eq "" || $previous eq $source || $previous ne $drain} {
            set left $source
            set right $drain
        } else {
            set left $drain
            set right $source
            set stack_gates [lreverse $stack_gates]
            set stack_sides [lreverse $stack_sides]
        }
        if {$previous eq ""} {
            lappend regions $left
        } elseif {$previous ne $left} {
            lset regions end "$previous/$left"
        }
        set last [expr {[llength $stack_gates] - 1}]
        for {set index 0} {$index <= $last} {incr index} {
            lappend gates [lindex $stack_gates $index]
            lappend sides [lindex $stack_sides $index]
            lappend regions [expr {$index < $last ? "" : $right}]
        }
        set previous $right
    }
    for {set k 0} {$k < $dummies} {incr k} {
        set gates [concat [list $tie] $gates [list $tie]]
        set sides [concat bottom $sides bottom]
        set regions [spevra::dummy_regions $regions $tie]
    }
    return [list $gates $regions $sides]
}

# row length from gate count and breaks
proc spevra::row_span {gate_count {regions {}} {l 10.0}} {
    set breaks 0
    foreach region $regions {
        if {[string first / $region] >= 0} {incr breaks}
    }
    return [expr {$gate_count * $l + ($gate_count + 1 + $breaks) * $spevra::sd + $breaks * $spevra::island_gap}]
}

# parallel strings of series units
spevra::generator stack {params} {
    set defaults {
        kit ihp-sg13g2 name "" device nmos series 2 parallel 1 fold 1 dummies 1
        gate g source s drain d tie "" reach 0 labels 1
    }
    set o [spevra::options stack $defaults $params]
    set device [spevra::device stack [dict get $o device]]
    set series [spevra::whole stack series [dict get $o series]]
    set parallel [spevra::whole stack parallel [dict get $o parallel]]
    set fold [spevra::whole stack fold [dict get $o fold]]
    set dummies [spevra::whole stack dummies [dict get $o dummies] 0]
    set name [dict get $o name]
    set tie [dict get $o tie]
    lassign [list [dict get $o gate] [dict get $o source] [dict get $o drain]] gate source drain
    if {$name eq ""} {
        spevra::fail stack "argument name: a cell name is needed"
    }
    if {$fold > $parallel} {
        spevra::fail stack "argument fold: $fold rows for $parallel strings leaves a row empty"
    }
    if {$source eq $drain} {
        spevra::fail stack "arguments source, drain: nets must differ"
    }
    if {$dummies > 0 && $tie eq ""} {
        spevra::fail stack "argument tie: dummies need a net for their gates"
    }
    set reach [spevra::on_grid stack reach [dict get $o reach]]

    set per_row [expr {int(ceil(double($parallel) / $fold))}]
    set row_stacks {}
    for {set r 0} {$r < $fold} {incr r} {
        lappend row_stacks {}
    }
    for {set k 0} {$k < $parallel} {incr k} {
        set r [expr {$k % $fold}]
        lset row_stacks $r [concat [lindex $row_stacks $r] \
            [list [list $source $drain [lrepeat $series $gate] [lrepeat $series bottom]]]]
    }

    set widest 0
    foreach stacks $row_stacks {
        lassign [spevra::join_stacks $stacks $tie $dummies] gates regions
        set widest [expr {max($widest, [spevra::row_span [llength $gates] $regions])}]
    }

    set rows {}
    set r 0
    foreach stacks $row_stacks {
        lassign [spevra::join_stacks $stacks $tie $dummies] gates regions sides
        set row_name [expr {$fold == 1 ? $name : "${name}_row$r"}]
        set width [spevra::row_span [llength $gates] $regions]
        lappend rows [spevra::row [list kit [dict get $o kit] name $row_name device $device \
            gates $gates regions $regions sides $sides tracks [list $source $drain] \
            tie $tie reach $reach reach_right [expr {$reach + $widest - $width}] \
            labels [expr {$fold == 1 && [dict get $o labels]}]]]
        incr r
    }
    if {$fold == 1} {
        return $name
    }

    spevra::new_cell $name
    set placed {}
    set y 0.0
    foreach row $rows {
        lassign [spevra::geometry $row bbox] x1 y1 x2 y2
        set y [expr {$y - $y1}]
        spevra::place $row 0 $y
        lappend placed [list $row 0 $y]
        set y [expr {$y + $y2 + 1.5}]
    }
    lassign [spevra::route $placed [list $gate $source $drain]] ports
    if {[dict get $o labels]} {
        dict for {net port} $ports {
            spevra::line_pin $net $port
        }
    }
    set spevra::geometry($name) [dict create rows $placed ports $ports width $widest \
        bbox [list 0 [lindex [spevra::geometry [lindex $rows 0] bbox] 1] $widest $y]]
    return $name
}
