# branches dealt out in turn
proc spevra::interleave {branches} {
    set left {}
    foreach branch $branches {
        lappend left [dict get $branch units]
    }
    set order {}
    set remaining [tcl::mathop::+ {*}$left]
    while {$remaining > 0} {
        set index 0
        foreach branch $branches {
            if {[lindex $left $index] > 0} {
                lappend order $index
                lset left $index [expr {[lindex $left $index] - 1}]
                incr remaining -1
            }
            incr index
        }
    }
    return $order
}

# ratioed mirror array of unit stacks
# A switch is one more series gate at the source or drain end of each stack
# of a branch, and its gates are gathered in a channel above each row.
spevra::generator mirror {params} {
    set defaults {
        kit ihp-sg13g2 name "" device nmos weights {1 2 4 8} reference 1 depth 1 rows 1
        dummies 1 gate g source s drains {} reference_drain ref switches {}
        reference_switch "" extra {} tie "" reach 0 reach_right "" taps 1 reference_first 0 switch_end source route 1 labels 1
    }
    set o [spevra::options mirror $defaults $params]
    set device [spevra::device mirror [dict get $o device]]
    set depth [spevra::whole mirror depth [dict get $o depth]]
    set rows [spevra::whole mirror rows [dict get $o rows]]
    set dummies [spevra::whole mirror dummies [dict get $o dummies] 0]
    set reference [spevra::whole mirror reference [dict get $o reference] 0]
    set name [dict get $o name]
    set gate [dict get $o gate]
    set source [dict get $o source]
    set tie [expr {[dict get $o tie] eq "" ? $source : [dict get $o tie]}]
    set reach [spevra::on_grid mirror reach [dict get $o reach]]
    set reach_right $reach
    if {[dict get $o reach_right] ne ""} {
        set reach_right [spevra::on_grid mirror reach_right [dict get $o reach_right]]
    }
    if {$name eq ""} {
        spevra::fail mirror "argument name: a cell name is needed"
    }

    # branches
    set weights [dict get $o weights]
    if {![llength $weights]} {
        spevra::fail mirror "argument weights: no branch given"
    }
    set drains [dict get $o drains]
    set switches [dict get $o switches]
    if {[dict get $o switch_end] ni {source drain}} {
        spevra::fail mirror "argument switch_end: '[dict get $o switch_end]' is neither source nor drain"
    }
    if {$drains eq ""} {
        for {set k 0} {$k < [llength $weights]} {incr k} {lappend drains out$k}
    }
    if {[llength $drains] != [llength $weights]} {
        spevra::fail mirror "argument drains: [llength $drains] nets for [llength $weights] weights"
    }
    if {[llength $switches] && [llength $switches] != [llength $weights]} {
        spevra::fail mirror "argument switches: [llength $switches] nets for [llength $weights] weights"
    }
    set branches {}
    foreach weight $weights drain $drains switch [lrange [concat $switches [lrepeat [llength $weights] ""]] 0 [llength $weights]-1] {
        spevra::whole mirror weights $weight
        lappend branches [dict create drain $drain units $weight depth $depth switch $switch]
    }
    if {$reference > 0} {
        lappend branches [dict create drain [dict get $o reference_drain] units $reference \
            depth $depth switch [dict get $o reference_switch]]
    }
    foreach extra [dict get $o extra] {
        if {[llength $extra] != 4} {
            spevra::fail mirror "argument extra: '$extra' is not {drain units depth switch}"
        }
        lassign $extra drain units extra_depth switch
        spevra::whole mirror extra $units
        spevra::whole mirror extra $extra_depth
        lappend branches [dict create drain $drain units $units depth $extra_depth switch $switch]
    }
    set stack_count 0
    foreach branch $branches {
        if {[dict get $branch drain] eq $source} {
            spevra::fail mirror "argument drains: a drain is on the source net $source"
        }
        incr stack_count [dict get $branch units]
    }
    if {$rows > $stack_count} {
        spevra::fail mirror "argument rows: $rows rows for $stack_count stacks leaves a row empty"
    }

    # stacks into rows
    # With reference_first, the reference opens the first row instead, its
    # drain at the outer end.
    set row_stacks [lrepeat $rows {}]
    set reference_index [expr {$reference > 0 ? [llength $weights] : -1}]
    set order [spevra::interleave $branches]
    if {[dict get $o reference_first] && $reference > 0} {
        set order [concat [lsearch -all -inline $order $reference_index] \
            [lsearch -all -inline -not $order $reference_index]]
    }
    set k 0
    foreach index $order {
        set branch [lindex $branches $index]
        set stack_gates [lrepeat [dict get $branch depth] $gate]
        set stack_sides [lrepeat [dict get $branch depth] bottom]
        if {[dict get $branch switch] ne "" && [dict get $o switch_end] eq "source"} {
            set stack_gates [concat [list [dict get $branch switch]] $stack_gates]
            set stack_sides [concat top $stack_sides]
        } elseif {[dict get $branch switch] ne ""} {
            lappend stack_gates [dict get $branch switch]
            lappend stack_sides top
        }
        if {[dict get $o reference_first] && $index == $reference_index} {
            set r 0
        } else {
            set r [expr {$k % $rows}]
            incr k
        }
        lset row_stacks $r [concat [lindex $row_stacks $r] \
            [list [list $source [dict get $branch drain] $stack_gates $stack_sides]]]
    }

    set switch_nets {}
    foreach branch $branches {
        set switch [dict get $branch switch]
        if {$switch ne "" && $switch ni $switch_nets} {lappend switch_nets $switch}
    }
    set switch_nets [lsort $switch_nets]

    set widest 0
    foreach stacks $row_stacks {
        lassign [spevra::join_stacks $stacks $tie $dummies] row_gates regions
        set widest [expr {max($widest, [spevra::row_span [llength $row_gates] $regions])}]
    }
    set line_x {}
    foreach net $switch_nets index [lsearch -all $switch_nets *] {
        dict set line_x $net [expr {-1.5 - $index * $spevra::line_pitch}]
    }

    # rows
    set cells {}
    set r 0
    foreach stacks $row_stacks {
        lassign [spevra::join_stacks $stacks $tie $dummies] row_gates regions sides
        set width [spevra::row_span [llength $row_gates] $regions]
        set tracks {}
        foreach net [concat $source [lsort -unique [lmap b $branches {dict get $b drain}]]] {
            foreach region $regions {
                if {$net in [split $region /] && $net ni $tracks} {lappend tracks $net}
            }
        }
        lappend cells [spevra::row [list kit [dict get $o kit] name ${name}_row$r device $device \
            gates $row_gates regions $regions sides $sides tracks $tracks tie $tie \
            reach $reach reach_right [expr {$reach_right + $widest - $width}] labels 0]]
        incr r
    }

    spevra::new_cell $name
    set placed {}
    set y 0.0
    foreach cell $cells {
        lassign [spevra::geometry $cell bbox] x1 y1 x2 y2
        set y [expr {$y - $y1}]
        spevra::place $cell 0 $y
        lappend placed [list $cell 0 $y]

        # tap under the row
        if {[dict get $o taps]} {
            set tap_top [expr {$y + $y1 - 0.4}]
            set tap_bottom [expr {$tap_top - 0.5}]
            if {$device eq "pmos"} {
                set tap_diff hvnsd; set tap_contact hvnsc
            } else {
                set tap_diff hvpsd; set tap_contact hvpsc
            }
            spevra::rect $tap_diff 0 $tap_bottom $widest $tap_top
            spevra::rect $tap_contact 0.2 [expr {$tap_bottom + 0.17}] [expr {$widest - 0.2}] [expr {$tap_top - 0.17}]
            spevra::rect m1 [expr {-$reach}] $tap_bottom [expr {$widest + $reach_right}] $tap_top
        }

        # switch channel above the row
        set w [spevra::geometry $cell height]
        set channel_nets {}
        foreach strip [spevra::geometry $cell strips] {
            set net [lindex $strip 0]
            if {$net in $switch_nets && $net ni $channel_nets} {lappend channel_nets $net}
        }
        set channel_nets [lsort $channel_nets]
        set top [expr {$y + $y2}]
        foreach net $channel_nets index [lsearch -all $channel_nets *] {
            set line_y [expr {$y + $w + $spevra::pc_gap + $spevra::cut + 0.05 \
                + $spevra::channel_gap + 0.15 + $index * $spevra::channel_pitch}]
            set right [dict get $line_x $net]
            foreach strip [spevra::geometry $cell strips] {
                lassign $strip strip_net side sx1 sy1 sx2 sy2
                if {$strip_net ne $net} continue
                set jog_x [expr {$sx1 + 0.5}]
                spevra::rect m1 [expr {$jog_x - 0.15}] [expr {$y + $sy2 - 0.05}] \
                    [expr {$jog_x + 0.15}] [expr {$line_y + 0.15}]
                spevra::via 1 2 $jog_x $line_y
                set right [expr {max($right, $jog_x + 0.15)}]
            }
            spevra::rect m2 [expr {[dict get $line_x $net] - 0.2}] [expr {$line_y - 0.15}] \
                [expr {$right + 0.05}] [expr {$line_y + 0.15}]
            spevra::via 2 3 [dict get $line_x $net] $line_y
            dict lappend channel_y $net $line_y
            set top [expr {max($top, $line_y + 0.15)}]
        }
        set y [expr {$top + $spevra::row_gap}]
    }

    # switch lines down the left side
    set ports {}
    foreach net $switch_nets {
        set x [dict get $line_x $net]
        set ys [lsort -real [dict get $channel_y $net]]
        set half [expr {$spevra::line_width / 2}]
        spevra::rect m3 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.2}] \
            [expr {$x + $half}] [expr {[lindex $ys end] + 0.2}]
        dict set ports $net [list $x [lindex $ys 0] [lindex $ys end]]
    }
    set taken [dict values $line_x]

    if {[dict get $o route]} {
        set nets [list $gate $source:track]
        foreach drain [lsort -unique [lmap b $branches {dict get $b drain}]] {
            if {$drain ne $gate} {lappend nets $drain:track}
        }
        lassign [spevra::route $placed $nets $taken] routed taken
        set ports [dict merge $ports $routed]
    }
    if {[dict get $o labels]} {
        dict for {net port} $ports {
            spevra::line_pin $net $port
        }
    }

    set left [expr {[llength $switch_nets] ? [lindex [lsort -real [dict values $line_x]] 0] - 0.2 : 0}]
    set spevra::geometry($name) [dict create rows $placed ports $ports taken $taken \
        switch_lines $line_x width $widest \
        bbox [list $left [lindex [spevra::geometry [lindex $cells 0] bbox] 1] $widest [expr {$y - $spevra::row_gap}]]]
    return $name
}
