proc spevra::ceil_grid {value} {
    return [format %.3f [expr {ceil($value / $spevra::grid - 1e-6) * $spevra::grid}]]
}

# least and largest square unit
proc spevra::cmim_limits {} {
    set least [spevra::ceil_grid [expr {max($spevra::mim_width, sqrt($spevra::mim_area_least))}]]
    set most [format %.3f [expr {floor(sqrt($spevra::mim_area_most) / $spevra::grid + 1e-6) * $spevra::grid}]]
    return [list $least $most]
}

# fewest spare slots, then the squarest
proc spevra::cmim_grid {count} {
    set best {}
    for {set rows 1} {$rows <= $count} {incr rows} {
        set columns [expr {($count + $rows - 1) / $rows}]
        if {$columns < $rows} break
        if {$columns > 2 * $rows} continue
        set score [list [expr {$columns * $rows - $count}] [expr {$columns - $rows}]]
        if {![llength $best] || [lindex $score 0] < [lindex $best 0] ||
            ([lindex $score 0] == [lindex $best 0] && [lindex $score 1] < [lindex $best 1])} {
            set best [concat $score $columns $rows]
        }
    }
    return [lrange $best 2 3]
}

# common-centroid placement
# Slots pair up through the centre and are taken from the centre outwards.
# The centre slot goes to the lightest odd branch, and the other odd
# branches share a pair with another odd branch or with a spare (-1).
proc spevra::cmim_place {weights columns rows} {
    set slots {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set dx [expr {$c - ($columns - 1) / 2.0}]
            set dy [expr {$r - ($rows - 1) / 2.0}]
            lappend slots [list [expr {$dx * $dx + $dy * $dy}] $r $c]
        }
    }
    set taken {}
    set centre ""
    set pairs {}
    foreach slot [lsort -real -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $slots]]] {
        lassign $slot distance r c
        set index [expr {$r * $columns + $c}]
        if {$index in $taken} continue
        set mirror [expr {($rows - 1 - $r) * $columns + ($columns - 1 - $c)}]
        lappend taken $index $mirror
        if {$mirror == $index} {
            set centre $index
        } else {
            lappend pairs [list $index $mirror]
        }
    }

    set labels [lrepeat [expr {$columns * $rows}] -1]
    set left $weights
    set odd {}
    foreach weight $weights branch [lsearch -all $weights *] {
        if {$weight % 2} {lappend odd [list $weight $branch]}
    }
    set odd [lmap item [lsort -integer -index 0 [lsort -integer -index 1 $odd]] {lindex $item 1}]
    if {$centre ne "" && [llength $odd]} {
        set odd [lassign $odd branch]
        lset labels $centre $branch
        lset left $branch [expr {[lindex $left $branch] - 1}]
    }
    while {[llength $odd]} {
        set pairs [lassign $pairs pair]
        if {![llength $pair]} {
            spevra::fail cmim "argument weights: $columns by $rows slots can't hold '$weights'"
        }
        foreach slot $pair {
            if {![llength $odd]} break
            set odd [lassign $odd branch]
            lset labels $slot $branch
            lset left $branch [expr {[lindex $left $branch] - 1}]
        }
    }
    while {[tcl::mathop::+ {*}$left] > 0} {
        foreach branch [lsearch -all $left *] {
            if {[lindex $left $branch] < 2} continue
            set pairs [lassign $pairs pair]
            if {![llength $pair]} {
                spevra::fail cmim "argument weights: $columns by $rows slots can't hold '$weights'"
            }
            foreach slot $pair {lset labels $slot $branch}
            lset left $branch [expr {[lindex $left $branch] - 2}]
        }
    }
    return $labels
}

proc spevra::cmim_via {layer x y size} {
    set half [expr {$size / 2.0}]
    spevra::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a dummy's vmim is cut back and its plate widened on the left, to hold
# the topvia1 that ties its plates together
proc spevra::cmim_dummy_left {size} {
    set inset [spevra::cmim_inset $size]
    set left_inset [expr {max($inset, min(1.04, $size - $spevra::mim_contact_least - $inset))}]
    set widen [spevra::ceil_grid [expr {max(0.1, $spevra::tie_via + $spevra::tie_space - $spevra::mim_surround - $left_inset)}]]
    return [list $left_inset $widen]
}

# mim unit at plate corner x y
proc spevra::cmim_unit {x y size top_extend dummy} {
    set m $spevra::mim_surround
    set inset [spevra::cmim_inset $size]
    set left_inset $inset
    set widen 0
    if {$dummy} {
        lassign [spevra::cmim_dummy_left $size] left_inset widen
    }
    set mx [expr {$x + $m}]
    set my [expr {$y + $m}]
    set plate [expr {$size + 2 * $m}]
    set left [expr {$x - $widen}]

    spevra::rect m5 $left $y [expr {$x + $plate}] [expr {$y + $plate}]
    spevra::rect mimcap $mx $my [expr {$mx + $size}] [expr {$my + $size}]
    set far [expr {$size - $inset}]
    spevra::rect mimcc [expr {$mx + $left_inset}] [expr {$my + $inset}] [expr {$mx + $far}] [expr {$my + $far}]
    set near [expr {$inset - $top_extend}]
    set far [expr {$far + $top_extend}]
    spevra::rect m6 [expr {$mx + $near}] [expr {$my + $near}] [expr {$mx + $far}] [expr {$my + $far}]

    if {$dummy} {
        set cy [spevra::snap [expr {$my + $size / 2.0}]]
        set half [expr {$spevra::tie_via / 2.0}]
        spevra::rect via5 $left [expr {$cy - $half}] [expr {$left + $spevra::tie_via}] [expr {$cy + $half}]
        set half [expr {$spevra::tie_pad / 2.0}]
        spevra::rect m6 [expr {$left - $spevra::tie_reach + 0.1}] [expr {$cy - $half}] \
            [expr {$mx + $near + 0.5}] [expr {$cy + $half}]
    }
}

# vmim inset, under the kit's 0.2 um on the smallest units
proc spevra::cmim_inset {size} {
    set room [expr {($size - $spevra::mim_contact_least) / 2.0}]
    return [format %.3f [expr {min($spevra::mim_contact_inset, floor($room / $spevra::grid + 1e-6) * $spevra::grid)}]]
}

# trunks and buses below the array
# A bus on metal4 joins its trunks without vias, so it can serve one net
# only; it leaves metal3 free for the lines of the cell under the array.
proc spevra::cmim_buses {nets highest trunks pitch_x channel {bus_layer m3}} {
    set bus_end {}
    foreach net $nets {
        lappend bus_end 0.3
    }
    dict for {key tap_y} $highest {
        lassign $key c branch
        set x [spevra::snap [expr {$c * $pitch_x + $channel}]]
        set trunk_x [expr {$x - $spevra::trunk_pitch * (1 + [lsearch [lindex $trunks $c] $branch])}]
        set y [spevra::snap [expr {-0.8 - $branch * $spevra::bus_pitch}]]
        spevra::rect m4 [expr {$trunk_x - 0.15}] [expr {$y - 0.15}] [expr {$trunk_x + 0.15}] [expr {$tap_y + 0.15}]
        if {$bus_layer eq "m3"} {
            spevra::cmim_via via3 $trunk_x $y 0.2
        }
        lset bus_end $branch [expr {max([lindex $bus_end $branch], $trunk_x + 0.15)}]
    }
    set ports {}
    foreach net $nets end $bus_end branch [lsearch -all $nets *] {
        set y [spevra::snap [expr {-0.8 - $branch * $spevra::bus_pitch}]]
        spevra::rect $bus_layer 0 [expr {$y - 0.15}] $end [expr {$y + 0.15}]
        dict set ports $net [list $bus_layer 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]]
    }
    return $ports
}

# topmetal2 straps and end bars
proc spevra::cmim_straps {rows pitch_y offset width} {
    set half [expr {$spevra::strap_width / 2.0}]
    set heights {}
    for {set r 0} {$r < $rows} {incr r} {
        set y [spevra::snap [expr {$r * $pitch_y + $offset}]]
        lappend heights $y
        spevra::rect m7 [expr {-$spevra::strap_width}] [expr {$y - $half}] \
            [expr {$width + $spevra::strap_width}] [expr {$y + $half}]
    }
    set first [lindex $heights 0]
    set last [lindex $heights end]
    foreach x [list [expr {-$spevra::strap_width}] $width] {
        spevra::rect m7 $x [expr {$first - $half}] [expr {$x + $spevra::strap_width}] [expr {$last + $half}]
    }
    return [list $first $last]
}

# common-centroid cap_cmim array
spevra::generator cmim {params} {
    set defaults {
        kit ihp-sg13g2 name "" unit 10 weights {1 1 2 4} dummies 1 top t bottoms {} tie "" labels 1
        bus m3
    }
    set o [spevra::options cmim $defaults $params]
    set name [dict get $o name]
    if {$name eq ""} {
        spevra::fail cmim "argument name: a cell name is needed"
    }
    set size [spevra::on_grid cmim unit [dict get $o unit]]
    lassign [spevra::cmim_limits] least most
    if {$size < $least - 1e-9 || $size > $most + 1e-9} {
        spevra::fail cmim "argument unit: $size um is outside the kit's mim sizes, $least um to $most um (MIM.a, MIM.f, MIM.g)"
    }
    set weights [dict get $o weights]
    if {![llength $weights]} {
        spevra::fail cmim "argument weights: no branch given"
    }
    foreach weight $weights {
        spevra::whole cmim weights $weight
    }
    set dummies [spevra::whole cmim dummies [dict get $o dummies] 0]

    # nets
    set top [dict get $o top]
    set bottoms [dict get $o bottoms]
    if {$bottoms eq ""} {
        for {set k 0} {$k < [llength $weights]} {incr k} {lappend bottoms b$k}
    }
    if {[llength $bottoms] != [llength $weights]} {
        spevra::fail cmim "argument bottoms: [llength $bottoms] nets for [llength $weights] weights"
    }
    if {[llength [lsort -unique $bottoms]] != [llength $bottoms] || $top in $bottoms || $top eq ""} {
        spevra::fail cmim "arguments top, bottoms: '$top' and '$bottoms' must be distinct nets"
    }
    set tie [expr {[dict get $o tie] eq "" ? $top : [dict get $o tie]}]
    if {$tie in $bottoms} {
        spevra::fail cmim "argument tie: '$tie' is a bottom net"
    }
    set bus [dict get $o bus]
    if {$bus ni {m3 m4}} {
        spevra::fail cmim "argument bus: '$bus' is neither m3 nor m4"
    }
    # the nets of the buses, the bottoms and the dummies' tie where it is
    # not the top net
    set bus_nets [concat $bottoms [expr {$tie ne $top ? [list $tie] : {}}]]
    if {$bus eq "m4" && [llength $bus_nets] != 1} {
        spevra::fail cmim "argument bus: a metal4 bus serves one net, not [llength $bus_nets]"
    }

    # placement
    set count [tcl::mathop::+ {*}$weights]
    lassign [spevra::cmim_grid $count] core_columns core_rows
    set labels [spevra::cmim_place $weights $core_columns $core_rows]
    set columns [expr {$core_columns + 2 * $dummies}]
    set rows [expr {$core_rows + 2 * $dummies}]
    set tie_branch [llength $weights]
    set slots {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set core_c [expr {$c - $dummies}]
            set core_r [expr {$r - $dummies}]
            if {$core_c < 0 || $core_r < 0 || $core_c >= $core_columns || $core_r >= $core_rows} {
                lappend slots -1
            } else {
                lappend slots [lindex $labels [expr {$core_r * $core_columns + $core_c}]]
            }
        }
    }

    # trunks left of each column
    # A dummy's plates are tied together, and reach a trunk only when tie is
    # not the top net.
    set trunks {}
    set widest 0
    for {set c 0} {$c < $columns} {incr c} {
        set nets {}
        for {set r 0} {$r < $rows} {incr r} {
            set branch [lindex $slots [expr {$r * $columns + $c}]]
            if {$branch < 0} {
                if {$tie eq $top} continue
                set branch $tie_branch
            }
            if {$branch ni $nets} {lappend nets $branch}
        }
        set nets [lsort -integer $nets]
        lappend trunks $nets
        set widest [expr {max($widest, [llength $nets])}]
    }

    # pitch (M5.f, TM1.b, trunk room)
    set m $spevra::mim_surround
    set plate [expr {$size + 2 * $m}]
    set inset [spevra::cmim_inset $size]
    set contact [expr {$size - 2 * $inset}]
    set top_extend [spevra::ceil_grid [expr {max(0, ($spevra::top_plate_least - $contact) / 2.0)}]]
    set top_inset [expr {$inset - $top_extend}]
    set plates_apart [expr {$spevra::top_space - 2 * $m - 2 * $top_inset}]
    set channel [expr {max($m, $plates_apart)}]
    if {$widest} {
        set channel [expr {max($channel, ($widest + 1) * $spevra::trunk_pitch)}]
    }
    if {[lsearch $slots -1] >= 0} {
        set widen [lindex [spevra::cmim_dummy_left $size] 1]
        set pad_reach [expr {$widen + $spevra::tie_reach - 0.1}]
        set channel [expr {max($channel, $m + $widen, $spevra::top_space - $m - $top_inset + $pad_reach)}]
    }
    set channel [spevra::ceil_grid $channel]
    set gap [spevra::ceil_grid [expr {max($m, $plates_apart)}]]
    set pitch_x [spevra::snap [expr {$plate + $channel}]]
    set pitch_y [spevra::snap [expr {max($plate + $gap, 2 * $spevra::strap_width)}]]
    set width [spevra::snap [expr {$columns * $pitch_x}]]
    set height [spevra::snap [expr {($rows - 1) * $pitch_y + $plate}]]

    spevra::new_cell $name

    # units and dummies
    set units {}
    set highest {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set branch [lindex $slots [expr {$r * $columns + $c}]]
            set x [spevra::snap [expr {$c * $pitch_x + $channel}]]
            set y [spevra::snap [expr {$r * $pitch_y}]]
            set dummy [expr {$branch < 0}]
            spevra::cmim_unit $x $y $size $top_extend $dummy
            set centre_x [expr {$x + $m + $size / 2.0}]
            set centre_y [expr {$y + $m + $size / 2.0}]
            if {!$dummy || $tie eq $top} {
                spevra::cmim_via via6 [spevra::snap $centre_x] [spevra::snap $centre_y] $spevra::top_plate_least
            }
            if {!$dummy} {
                dict lappend units $branch [list $centre_x $centre_y]
            }
            if {$dummy && $tie eq $top} continue
            if {$dummy} {set branch $tie_branch}

            # bottom plate tap
            set trunk_x [expr {$x - $spevra::trunk_pitch * (1 + [lsearch [lindex $trunks $c] $branch])}]
            set tap_y [spevra::snap $centre_y]
            spevra::rect m5 [expr {$trunk_x - 0.145}] [expr {$tap_y - 0.3}] $x [expr {$tap_y + 0.3}]
            spevra::cmim_via via4 $trunk_x $tap_y 0.2
            set key [list $c $branch]
            if {![dict exists $highest $key] || [dict get $highest $key] < $tap_y} {
                dict set highest $key $tap_y
            }
        }
    }

    set ports [spevra::cmim_buses $bus_nets $highest $trunks $pitch_x $channel $bus]
    lassign [spevra::cmim_straps $rows $pitch_y [expr {$m + $size / 2.0}] $width] first last
    set half [expr {$spevra::strap_width / 2.0}]
    dict set ports $top [list m7 [expr {-$spevra::strap_width}] [expr {$first - $half}] 0 [expr {$first + $half}]]

    if {[dict get $o labels]} {
        dict for {net port} $ports {
            spevra::pin $net {*}$port
        }
    }

    # centre of the core
    set core_x [expr {($dummies * $pitch_x + ($columns - $dummies - 1) * $pitch_x) / 2.0 + $channel + $m + $size / 2.0}]
    set core_y [expr {($dummies * $pitch_y + ($rows - $dummies - 1) * $pitch_y) / 2.0 + $m + $size / 2.0}]
    set layout {}
    for {set r 0} {$r < $core_rows} {incr r} {
        lappend layout [lrange $labels [expr {$r * $core_columns}] [expr {($r + 1) * $core_columns - 1}]]
    }
    set bottom_y [spevra::snap [expr {-0.95 - ([llength $bus_nets] - 1) * $spevra::bus_pitch}]]
    set spevra::geometry($name) [dict create unit $size weights $weights \
        grid [list $columns $rows] core [list $core_columns $core_rows] layout $layout \
        pitch [list $pitch_x $pitch_y] channel $channel units $units centre [list $core_x $core_y] \
        ports $ports trunks $trunks \
        bbox [list [expr {-$spevra::strap_width}] [expr {min($bottom_y, $first - $half)}] \
            [expr {$width + $spevra::strap_width}] [expr {max($height, $last + $half)}]]]
    return $name
}

# the top plate of a placed single-bus cmim cell brought to a metal3 line
# {x y1 y2}: topmetal2 from its port over to the line, then the via stack
# down to metal3, which must stand clear of the plates
proc spevra::cap_top {cap x y line} {
    set net [lindex [dict keys [spevra::geometry $cap ports]] end]
    lassign [dict get [spevra::geometry $cap ports] $net] - tx1 ty1 tx2 ty2
    lassign $line line_x line_y1 line_y2
    set stack_y [expr {$y + ($ty1 + $ty2) / 2.0}]
    if {$stack_y < $line_y1 || $stack_y > $line_y2} {
        spevra::fail cap_top "the top plate of $cap at y $stack_y misses its line ($line_y1 to $line_y2)"
    }
    spevra::rect m7 [expr {$line_x - 1.0}] [expr {$y + $ty1}] [expr {$x + $tx2}] [expr {$y + $ty2}]
    spevra::cmim_via via6 $line_x $stack_y $spevra::top_plate_least
    spevra::rect m6 [expr {$line_x - 1.0}] [expr {$stack_y - 1.0}] [expr {$line_x + 1.0}] [expr {$stack_y + 1.0}]
    spevra::cmim_via via5 $line_x $stack_y $spevra::tie_via
    spevra::rect m5 [expr {$line_x - 0.5}] [expr {$stack_y - 0.5}] [expr {$line_x + 0.5}] [expr {$stack_y + 0.5}]
    spevra::via 3 5 $line_x $stack_y
}
# the metal4 bus of a placed cmim cell joined to a metal3 line {x y1 y2}
proc spevra::cap_bus {cap x y line} {
    set net [lindex [dict keys [spevra::geometry $cap ports]] 0]
    lassign [dict get [spevra::geometry $cap ports] $net] - bx1 by1 bx2 by2
    lassign $line line_x line_y1 line_y2
    set bus_y [expr {$y + ($by1 + $by2) / 2.0}]
    if {$bus_y < $line_y1 || $bus_y > $line_y2} {
        spevra::fail cap_bus "the bus of $cap at y $bus_y misses the $net line ($line_y1 to $line_y2)"
    }
    spevra::rect m4 [expr {min($line_x - 0.2, $x + $bx1)}] [expr {$y + $by1}] \
        [expr {max($line_x + 0.2, $x + $bx2)}] [expr {$y + $by2}]
    spevra::via 3 4 $line_x $bus_y
}
