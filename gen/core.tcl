# spoilt-source core, N and P halves
# With diode 1, the inputs, outputs and tail gates are one node (vcm).
# The p half's well, ring and dummies sit on well, which is rail unless
# given, and its tail sources on rail.
spevra::generator core {params} {
    set defaults {
        kit ihp-sg13g2 name "" units 2 tail_units 10 diode 0 rail rail well ""
        gap 1.5 margin 1.0 ring_width 0.6 well_gap 3.0
    }
    set o [spevra::options core $defaults $params]
    set name [dict get $o name]
    if {$name eq ""} {
        spevra::fail core "argument name: a cell name is needed"
    }
    set units [spevra::whole core units [dict get $o units]]
    if {$units > 1 && $units % 2} {
        spevra::fail core "argument units: $units is odd, and a common-centroid pair row takes 1 or an even count"
    }
    set tail_units [spevra::whole core tail_units [dict get $o tail_units] 2]
    set diode [dict get $o diode]
    if {$diode ni {0 1}} {
        spevra::fail core "argument diode: '$diode' is neither 0 nor 1"
    }
    set rail [dict get $o rail]
    if {[llength $rail] != 1 || $rail ne [lindex $rail 0]} {
        spevra::fail core "argument rail: '$rail' is not a net name"
    }
    if {$rail in {vss ns ps vcm inp inn outp outn}} {
        spevra::fail core "argument rail: '$rail' is a net of the core"
    }
    set well [dict get $o well]
    if {$well eq ""} {
        set well $rail
    }
    if {[llength $well] != 1 || $well ne [lindex $well 0]} {
        spevra::fail core "argument well: '$well' is not a net name"
    }
    if {$well in {vss ns ps vcm inp inn outp outn}} {
        spevra::fail core "argument well: '$well' is a net of the core"
    }
    foreach {key least reason} [list \
        gap $spevra::core_gap "between rows (Gat.b, M1.b)" \
        margin $spevra::core_margin "from a ring to the diffusion inside it (Act.b)" \
        ring_width $spevra::ring_width "that a contacted ring needs" \
        well_gap $spevra::core_well_gap "from the p+ ring to the n-well (NW.f1)"] {
        set value [dict get $o $key]
        set $key [spevra::on_grid core $key $value]
        if {[set $key] < $least - 1e-9} {
            spevra::fail core "argument $key: $value um is under the $least um $reason"
        }
    }

    set n_half [spevra::core_half $name n nmos vss vss ns 0 $o]
    set p_base [spevra::well_base [dict get $n_half top] $margin $ring_width $well_gap]
    set p_half [spevra::core_half $name p pmos $well $rail ps $p_base $o]

    spevra::new_cell $name
    foreach half [list $n_half $p_half] {
        foreach placed [dict get $half rows] {
            spevra::place {*}$placed
        }
        spevra::place [dict get $half ring] 0 0
    }

    set rows [concat [dict get $n_half rows] [dict get $p_half rows]]
    set nets [expr {$diode ? {vcm} : {outp outn inp inn vcm}}]
    lassign [spevra::route $rows $nets] ports taken
    spevra::route [dict get $n_half rows] ns $taken
    lassign [spevra::route [dict get $p_half rows] ps $taken] - p_taken
    if {$well ne $rail} {
        set ports [dict merge $ports [lindex [spevra::route [dict get $p_half rows] $rail $p_taken] 0]]
    }

    dict for {net port} $ports {
        spevra::line_pin $net $port
    }
    lassign [spevra::ring_pins [list [dict get $n_half ring] [dict get $p_half ring]] [list vss $well]] x1 y1 x2 y2
    set spevra::geometry($name) [dict create bbox [list [expr {$x1 - 1.0}] $y1 [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]] \
        ports $ports rings [list [dict get $n_half ring] [dict get $p_half ring]]]
    return $name
}

proc spevra::core_half {name prefix device tie source node base o} {
    set units [dict get $o units]
    set tail_units [dict get $o tail_units]
    set diode [dict get $o diode]
    set gap [dict get $o gap]
    set margin [dict get $o margin]
    set ring_width [dict get $o ring_width]

    # tail rows below and above the pair
    # The upper row is the lower one turned end for end, so that the tail
    # centroid sits on the pair's.
    set lower_count [expr {($tail_units + 1) / 2}]
    set upper_count [expr {$tail_units / 2}]
    set tail_regions {}
    foreach count [list $lower_count $upper_count] {
        set unit_regions {}
        for {set j 0} {$j <= $count} {incr j} {
            lappend unit_regions [expr {$j % 2 ? $node : $source}]
        }
        lappend tail_regions [spevra::dummy_regions $unit_regions $tie]
    }
    set tail_width [spevra::row_span [expr {$lower_count + 2}] [lindex $tail_regions 0]]

    # the pair row, whose dummies stand apart on the tie net at both ends
    set pair_width [spevra::row_span [expr {2 * $units + 2}] {a/b a/b}]
    set width [expr {max($tail_width, $pair_width)}]
    set reach [expr {$margin + $ring_width / 2.0}]

    set rows {}
    foreach {row count side flip} [list lower $lower_count bottom 0 upper $upper_count top 1] regions $tail_regions {
        if {$flip} {
            set turned {}
            foreach region [lreverse $regions] {
                lappend turned [join [lreverse [split $region /]] /]
            }
            set regions $turned
        }
        set gates [concat $tie [lrepeat $count vcm] $tie]
        set row_width [spevra::row_span [llength $gates] $regions]
        set x [expr {($width - $row_width) / 2.0}]
        dict set rows $row [list [spevra::row [list name ${name}_${prefix}_tail_$row device $device \
            gates $gates regions $regions sides [lrepeat [llength $gates] $side] \
            tracks [list $node $source] tie $tie reach [expr {$x + $reach}]]] $x]
    }

    set pair_x [expr {($width - $pair_width) / 2.0}]
    if {$diode} {
        set pattern [expr {$units == 1 ? "AB" : [string repeat ABBA [expr {$units / 2}]]}]
        set regions [string map {da vcm db vcm} [spevra::pair_regions $pattern $node da db]]
        set regions [spevra::dummy_regions $regions $tie]
        set gates [concat $tie [lrepeat [string length $pattern] vcm] $tie]
        set sides [concat bottom [lrepeat [string length $pattern] top] bottom]
        set pair [spevra::row [list name ${name}_${prefix}_pair device $device gates $gates \
            regions $regions sides $sides tracks [list vcm $node] tie $tie \
            reach [expr {$pair_x + $reach}]]]
    } else {
        set pair [spevra::pair [list name ${name}_${prefix}_pair device $device units $units \
            gate_a inp drain_a outn gate_b inn drain_b outp source $node tie $tie \
            reach [expr {$pair_x + $reach}]]]
    }

    lassign [dict get $rows lower] lower lower_x
    lassign [dict get $rows upper] upper upper_x
    set lower_y [expr {$base - [lindex [spevra::geometry $lower bbox] 1]}]
    set pair_y [expr {$lower_y + [lindex [spevra::geometry $lower bbox] 3] + $gap \
        - [lindex [spevra::geometry $pair bbox] 1]}]
    set upper_y [expr {$pair_y + [lindex [spevra::geometry $pair bbox] 3] + $gap \
        - [lindex [spevra::geometry $upper bbox] 1]}]
    set top [expr {$upper_y + [lindex [spevra::geometry $upper bbox] 3]}]

    set kind [expr {$device eq "nmos" ? "psub" : "nwell"}]
    set ring [spevra::ring [list name ${name}_${prefix}_ring kind $kind net $tie width $ring_width \
        box [list [expr {-$margin}] [expr {$base - $margin}] \
                  [expr {$width + $margin}] [expr {$top + $margin}]]]]
    return [dict create rows [list [list $lower $lower_x $lower_y] [list $pair $pair_x $pair_y] \
        [list $upper $upper_x $upper_y]] ring $ring width $width top $top]
}
