# row of hv devices on shared diffusion
# A region "" is diffusion with no contact (a stack), and "a/b" breaks the
# diffusion, the left island ending on a and the right starting on b.
spevra::generator row {params} {
    set defaults {
        kit ihp-sg13g2 name "" device nmos gates {} regions {} sides {}
        tracks {} tie "" reach 0 reach_right "" labels 1 w 2.0 l 10.0
    }
    set o [spevra::options row $defaults $params]
    set device [spevra::device row [dict get $o device]]
    set gates [dict get $o gates]
    set regions [dict get $o regions]
    set sides [dict get $o sides]
    set tie [dict get $o tie]
    set reach [spevra::on_grid row reach [dict get $o reach]]
    set reach_right $reach
    if {[dict get $o reach_right] ne ""} {
        set reach_right [spevra::on_grid row reach_right [dict get $o reach_right]]
    }
    set w [spevra::on_grid row w [dict get $o w]]
    set l [spevra::on_grid row l [dict get $o l]]
    set name [dict get $o name]
    set count [llength $gates]

    if {$name eq ""} {
        spevra::fail row "argument name: a cell name is needed"
    }
    if {$count < 1} {
        spevra::fail row "argument gates: no gate given"
    }
    if {[llength $regions] != $count + 1} {
        spevra::fail row "argument regions: [llength $regions] nets for $count gates, need [expr {$count + 1}]"
    }
    if {[llength $sides] != $count} {
        spevra::fail row "argument sides: [llength $sides] sides for $count gates"
    }
    foreach side $sides {
        if {$side ni {top bottom}} {
            spevra::fail row "argument sides: '$side' is neither top nor bottom"
        }
    }
    if {$reach < 0 || $reach_right < 0} {
        spevra::fail row "argument reach: $reach or $reach_right is negative"
    }
    if {$w < 0.5 || $w > 10} {
        spevra::fail row "argument w: $w um is outside 0.5 um to 10 um"
    }
    set lmin [expr {$device eq "nmos" ? 0.45 : 0.4}]
    if {$l < $lmin || $l > 10} {
        spevra::fail row "argument l: $l um is outside $lmin um to 10 um for the hv $device"
    }
    foreach end {0 end} {
        set net [lindex $regions $end]
        if {$net eq "" || [string first / $net] >= 0} {
            spevra::fail row "argument regions: the row must end on a contacted region, not '$net'"
        }
    }

    # islands and region nets
    set left_nets {}
    set right_nets {}
    foreach net $regions {
        set parts [split $net /]
        if {[llength $parts] > 2 || ([llength $parts] == 2 && ([lindex $parts 0] eq "" || [lindex $parts 1] eq ""))} {
            spevra::fail row "argument regions: '$net' is not a net, \"\" or a break a/b"
        }
        lappend left_nets [lindex $parts 0]
        lappend right_nets [lindex $parts end]
    }

    set tracks [dict get $o tracks]
    if {$tracks eq ""} {
        foreach net [concat $left_nets $right_nets] {
            if {$net ne "" && $net ni $tracks} {lappend tracks $net}
        }
    }
    foreach net [concat $left_nets $right_nets] {
        if {$net ne "" && $net ni $tracks && !($net eq $tie && ([lindex $regions 0] eq $tie || [lindex $regions end] eq $tie))} {
            spevra::fail row "argument tracks: region net '$net' has no track"
        }
    }
    set room [expr {$w >= 1.9 ? 3 : ($w >= 1.3 ? 2 : 1)}]
    if {[llength $tracks] > $room} {
        spevra::fail row "argument tracks: [llength $tracks] nets need more than the $room tracks a row $w um wide holds"
    }

    if {$device eq "nmos"} {
        set diff hvndiff; set fet hvnfet; set contact hvndc
    } else {
        set diff hvpdiff; set fet hvpfet; set contact hvpdc
    }
    set sd $spevra::sd
    set gap $spevra::island_gap

    # x of every region part and gate
    set parts {}
    set gate_x {}
    set islands {}
    set x 0.0
    set island_start 0.0
    for {set j 0} {$j <= $count} {incr j} {
        set region [lindex $regions $j]
        if {[string first / $region] >= 0} {
            lappend parts [list [lindex $left_nets $j] $x]
            lappend islands [list $island_start [expr {$x + $sd}]]
            set x [expr {$x + $sd + $gap}]
            set island_start $x
            lappend parts [list [lindex $right_nets $j] $x]
        } else {
            lappend parts [list $region $x]
        }
        set x [expr {$x + $sd}]
        if {$j < $count} {
            lappend gate_x $x
            set x [expr {$x + $l}]
        }
    }
    set width $x
    lappend islands [list $island_start $width]

    spevra::new_cell $name

    # diffusion and gates
    foreach island $islands {
        spevra::rect $diff [lindex $island 0] 0 [lindex $island 1] $w
    }
    for {set k 0} {$k < $count} {incr k} {
        set x [lindex $gate_x $k]
        spevra::rect $fet $x 0 [expr {$x + $l}] $w
        foreach side {top bottom} {
            set contacted [expr {[lindex $sides $k] eq $side}]
            set ext [expr {$contacted ? $spevra::poly_reach : $spevra::poly_end}]
            if {$side eq "top"} {
                spevra::rect poly $x $w [expr {$x + $l}] [expr {$w + $ext}]
            } else {
                spevra::rect poly $x [expr {-$ext}] [expr {$x + $l}] 0
            }
        }
        set pc_lo [expr {$w + $spevra::pc_gap}]
        if {[lindex $sides $k] eq "bottom"} {
            set pc_lo [expr {-$spevra::pc_gap - $spevra::cut}]
        }
        spevra::rect pc [expr {$x + $spevra::pc_inset}] $pc_lo \
            [expr {$x + $l - $spevra::pc_inset}] [expr {$pc_lo + $spevra::cut}]
    }

    # gate strips
    set strips {}
    foreach side {top bottom} {
        set run {}
        for {set k 0} {$k <= $count} {incr k} {
            set net [expr {$k < $count ? [lindex $gates $k] : ""}]
            if {$k < $count && [lindex $sides $k] ne $side} continue
            if {[llength $run] && ($k == $count || $net ne [lindex $gates [lindex $run 0]])} {
                set first [lindex $run 0]
                set last [lindex $run end]
                set run_net [lindex $gates $first]
                set x1 [expr {[lindex $gate_x $first] + $spevra::strip_inset}]
                set x2 [expr {[lindex $gate_x $last] + $l - $spevra::strip_inset}]
                if {$run_net eq $tie && $first == 0} {set x1 [expr {-$reach}]}
                if {$run_net eq $tie && $last == $count - 1} {set x2 [expr {$width + $reach_right}]}
                if {$side eq "top"} {
                    set y1 [expr {$w + $spevra::pc_gap - 0.05}]
                } else {
                    set y1 [expr {-$spevra::pc_gap - $spevra::cut - 0.05}]
                }
                set y2 [expr {$y1 + $spevra::cut + 0.1}]
                spevra::rect m1 $x1 $y1 $x2 $y2
                lappend strips [list $run_net $side $x1 $y1 $x2 $y2]
                set run {}
            }
            if {$k < $count} {lappend run $k}
        }
    }

    # contacted regions
    set last_part [expr {[llength $parts] - 1}]
    set region_x {}
    for {set index 0} {$index <= $last_part} {incr index} {
        lassign [lindex $parts $index] net x
        lappend region_x $x
        if {$net eq ""} continue
        set cx [expr {$x + ($sd - $spevra::cut) / 2.0}]
        spevra::rect $contact $cx $spevra::cut_inset [expr {$cx + $spevra::cut}] [expr {$w - $spevra::cut_inset}]
        set x1 [expr {$x + 0.1}]
        set x2 [expr {$x + $sd - 0.1}]
        if {$net eq $tie && $index == 0} {set x1 [expr {-$reach}]}
        if {$net eq $tie && $index == $last_part} {set x2 [expr {$width + $reach_right}]}
        spevra::rect m1 $x1 $spevra::cut_inset $x2 [expr {$w - $spevra::cut_inset}]
    }

    # a dummy, gate and both regions on the tie net, has its regions joined
    # across the gate, so that a tie region between a dummy and a break
    # needs no track
    if {$tie ne ""} {
        for {set k 0} {$k < $count} {incr k} {
            if {[lindex $gates $k] ne $tie} continue
            set gx [lindex $gate_x $k]
            set left_part ""
            set right_part ""
            foreach part $parts {
                lassign $part part_net x
                if {$x < $gx} {set left_part $part}
                if {$x > $gx && $right_part eq ""} {set right_part $part}
            }
            if {[lindex $left_part 0] eq $tie && [lindex $right_part 0] eq $tie} {
                set y [expr {$w / 2.0}]
                spevra::rect m1 [expr {[lindex $left_part 1] + 0.1}] [expr {$y - 0.15}] \
                    [expr {[lindex $right_part 1] + $sd - 0.1}] [expr {$y + 0.15}]
            }
        }
    }

    # metal2 tracks over the diffusion
    set count_tracks [llength $tracks]
    if {$count_tracks == 1} {
        set track_y [list [expr {$w / 2.0}]]
    } else {
        set track_y {}
        set step [expr {($w - 0.7) / ($count_tracks - 1)}]
        for {set t 0} {$t < $count_tracks} {incr t} {
            lappend track_y [spevra::snap [expr {0.35 + $t * $step}]]
        }
    }
    set track_record {}
    foreach net $tracks y $track_y {
        set xs {}
        foreach part $parts {
            lassign $part part_net x
            if {$part_net eq $net} {
                set cx [expr {$x + $sd / 2.0}]
                lappend xs $cx
                spevra::via 1 2 $cx $y
            }
        }
        if {![llength $xs]} continue

        # full-length tracks, so that a line can land anywhere
        set x1 [expr {$sd / 2.0 - 0.3}]
        set x2 [expr {$width - $sd / 2.0 + 0.3}]
        set half [expr {$spevra::track / 2.0}]
        spevra::rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        dict set track_record $net [list $y $x1 $x2]
    }

    # port labels
    if {[dict get $o labels]} {
        set labelled {}
        dict for {net record} $track_record {
            lassign $record y x1 x2
            spevra::pin $net m2 $x1 [expr {$y - 0.15}] [expr {$x1 + 0.3}] [expr {$y + 0.15}]
            lappend labelled $net
        }
        foreach strip $strips {
            lassign $strip net side x1 y1 x2 y2
            if {$net in $labelled} continue
            spevra::pin $net m1 $x1 $y1 [expr {$x1 + 0.3}] $y2
            lappend labelled $net
        }
    }

    set top [expr {[lsearch $sides top] >= 0 ? $w + $spevra::poly_reach : $w + $spevra::poly_end}]
    set bottom [expr {[lsearch $sides bottom] >= 0 ? -$spevra::poly_reach : -$spevra::poly_end}]
    set spevra::geometry($name) [dict create \
        device $device width $width height $w bbox [list 0 $bottom $width $top] \
        gate_x $gate_x region_x $region_x tracks $track_record strips $strips \
        gates $gates regions $regions w $w l $l]
    return $name
}

# single hv unit
spevra::generator unit {params} {
    set defaults {kit ihp-sg13g2 name "" device nmos gate g source s drain d labels 1}
    set o [spevra::options unit $defaults $params]
    if {[dict get $o source] eq [dict get $o drain]} {
        spevra::fail unit "arguments source, drain: nets must differ"
    }
    return [spevra::row [dict create kit [dict get $o kit] name [dict get $o name] \
        device [dict get $o device] gates [list [dict get $o gate]] \
        regions [list [dict get $o source] [dict get $o drain]] sides top \
        labels [dict get $o labels]]]
}

# region nets with one dummy gate at each end: a dummy stands on the tie net
# alone, and where the row ends on another net the diffusion is broken
# before it, so that no dummy puts current into a signal node
proc spevra::dummy_regions {regions tie} {
    set first [lindex $regions 0]
    set last [lindex $regions end]
    if {$first ne $tie} {lset regions 0 "$tie/$first"}
    if {$last ne $tie} {lset regions end "$last/$tie"}
    return [concat [list $tie] $regions [list $tie]]
}
