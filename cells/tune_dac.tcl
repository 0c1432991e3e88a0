set margin 1.0
set ring_width 0.6
set gap 1.5
set well_gap 3.0
set logic_l 3.0
set switch_w 1.9
set switch_l 4.0
set cascode_w 1.3
set cascode_l 1.6

set reach_ring [expr {$margin + $ring_width / 2.0}]

# tie strips of a row at x reaching the ring on the sides named
proc reach_for {x width sides} {
    variable reach_ring
    variable right_edge
    return [list reach [expr {"left" in $sides ? $x + $reach_ring : 0}] \
        reach_right [expr {"right" in $sides ? $right_edge - $x - $width + $reach_ring : 0}]]
}

# mirror array: each branch's units join on its own inner net, steered by
# its switches to cas or to a dump cascode of its own; the half-unit
# branch, a stack of two units, goes straight to cas
set mirror [spevra::mirror [list name tune_mirror device pmos weights {1 2 4 8} reference 0 \
    depth 1 rows 8 gate gref source vdd drains {b0 b1 b2 b3} \
    extra {{cas 1 2 ""}} reach $reach_ring reach_right $reach_ring route 0 labels 0]]
set right_edge [spevra::geometry $mirror width]

# logic columns: branches 0 and 1, branches 2 and 3, then the bias devices
# flush right
set logic_width [spevra::row_span 4 {} $logic_l]
set bias_width [spevra::row_span 2]
set column_a 0.5
set column_b [expr {$column_a + $logic_width + $gap}]
set column_c [expr {$right_edge - $bias_width}]

# code inverters, low-swing from vdd to vsw: the first stage takes the code
# pin to g, the cas switch's gate, and the second takes g to h, the dump
# switch's gate. The second stage sits half a gate to the right of the
# first, so that the lines of g and of the code pins both find room in
# their gates' spans. The dummies' strips of the two columns meet across
# the gap between them, and the second column's reach on towards the third,
# so that each pair of them needs one tie line
proc logic_row {name device input output first second x reach reach_right} {
    variable logic_l
    set tie [expr {$device eq "pmos" ? "vdd" : "vss"}]
    set supply [expr {$device eq "pmos" ? "vdd" : "vsw"}]
    return [list [spevra::row [list name $name device $device gates [list $tie $input$first $input$second $tie] \
        regions [list $output$first $output$first $supply $output$second $output$second] \
        sides {bottom top top bottom} tracks [list $output$first $supply $output$second] tie $tie l $logic_l \
        reach $reach reach_right $reach_right]] $x]
}
set stage_offset [expr {($logic_l + $spevra::sd) / 2.0}]
foreach device {nmos pmos} side {n p} {
    foreach {stage input output offset} [list inv code g 0.0 drv g h $stage_offset] {
        set x [expr {$column_a + $offset}]
        set ${stage}_${side}01 [logic_row tune_${stage}_${side}01 $device $input $output 0 1 $x \
            [expr {$x + $reach_ring}] $gap]
        set x [expr {$column_b + $offset}]
        set ${stage}_${side}23 [logic_row tune_${stage}_${side}23 $device $input $output 2 3 $x \
            0 [expr {$column_c - 1.0 - $x - $logic_width}]]
    }
}

# bias devices from long units. vsw, the low level of the switch gates,
# sits one PMOS and one NMOS gate voltage below vdd, so that an inverter's
# NMOS, its source on vsw and its body on vss, still turns on hard at
# ff, 125 C, where two PMOS diodes left it 0.67 V; its sink, drawn half as
# long, takes twice the unit current, so that the charge of the switch gates
# leaves vsw within tens of microseconds. ngate, two NMOS gate voltages above
# vss, holds the gate of the pin's device, so that the iref pin does not
# move with the code
proc bias_row {name device gates regions tracks x sides {l 10.0}} {
    set tie [expr {$device eq "pmos" ? "vdd" : "vss"}]
    set params [list name $name device $device gates $gates regions $regions \
        sides [lrepeat [llength $gates] top] tracks $tracks tie $tie l $l]
    set width [spevra::row_span [llength $gates] $regions $l]
    if {"right" in $sides} {
        variable right_edge
        set x [expr {$right_edge - $width}]
    }
    return [list [spevra::row [concat $params [reach_for $x $width $sides]]] $x]
}
set nbias [bias_row tune_nbias nmos {ngate nbias} {ngate nbias vss} {ngate nbias vss} $column_c right]
set nsw [bias_row tune_nsw nmos {w1 nbias} {w1 vsw vss} {w1 vsw vss} $column_c right 5.0]
set pbias [bias_row tune_pbias pmos {gref w1} {ngate vdd w1} {ngate vdd w1} $column_c right]

# the pin's device, an NMOS from vbc to the iref pin with its gate on ngate,
# and beside it the start-up device, one unit from vbc to vss with its gate
# on start: a block with no current has no reference current through the
# pin's device, and a sink that stops at vss can't start it. start is
# lifted with vdd at power-up through the PMOS capacitor to vdd and held at
# vss by the NMOS with its gate on rrep once the block runs
set pin [bias_row tune_pin nmos {ngate start} {iref vbc vss} {iref vbc vss} $column_c right]
set kill_x $column_a
set kill [list [spevra::row [concat [list name tune_kill device nmos gates {rrep} regions {start vss} \
    sides {top} tracks {start vss} tie vss] [reach_for $kill_x [spevra::row_span 1] {}]]] $kill_x]


# the shared cascode into rrep, with its one dummy apart on vdd, so that no
# p+ region but the cascode's own drain lies on rrep
set cascode_regions {cas rrep/vdd vdd}
set cascode_width [spevra::row_span 2 $cascode_regions $cascode_l]
set cascode_x [expr {$right_edge - $cascode_width}]
set cascode [list [spevra::row [concat [list name tune_cascode device pmos gates {vbc vdd} \
    regions $cascode_regions sides {top bottom} tracks {cas rrep} tie vdd \
    w $cascode_w l $cascode_l] [reach_for $cascode_x $cascode_width right]]] $cascode_x]
set kick_width [spevra::row_span 1]
set kick_x [expr {$cascode_x - $gap - $kick_width}]
set kick [list [spevra::row [concat [list name tune_kick device pmos gates {start} regions {vdd vdd} \
    sides {top} tracks {vdd} tie vdd] [reach_for $kick_x $kick_width {}]]] $kick_x]

# the reference unit and its cascode share one row with the cascode bias
# stack, so that gref and vbc each hold one p+ region and little junction
# leakage is taken from the reference current
set bias [list [spevra::row [concat [list name tune_bias device pmos gates {vdd gref vbc vbc vbc} \
    regions {vdd vdd "" gref "" vbc} sides {bottom bottom top top top} tracks {vdd gref vbc} tie vdd] \
    [reach_for $column_a [spevra::row_span 5] left]]] $column_a]

# branch switches: each branch's inner net goes through its cas switch to
# cas or through its dump switch to dump, which a cascode of its own on vbc
# holds at cas's level and drains to vss, so that a branch that is off keeps
# its current and its inner net keeps its level. Both switch gates swing
# from vdd to vsw only, so that an on switch runs near threshold and its
# channel holds little charge
set switch_width [spevra::row_span 2 {} $switch_l]
set switches {}
foreach k {0 1 2 3} {
    lappend switches [spevra::row [list name tune_switch$k device pmos gates [list g$k h$k] \
        regions [list cas b$k dump] sides {top top} tracks [list cas b$k dump] tie vdd \
        w $switch_w l $switch_l]] [expr {$column_a + $k * ($switch_width + $gap)}]
}
set dump_x [expr {$column_a + 4 * ($switch_width + $gap)}]
set dump [list [spevra::row [list name tune_dump device pmos gates {vbc} regions {dump vss} \
    sides {top} tracks {dump vss} tie vdd w $switch_w l $switch_l]] $dump_x]

# placement, bottom up: the start-up and the pin's device, the n-type logic
# and bias, then in the well the p-type logic, a band for the bridges of g
# and h, the switches, the bias row and the mirror array
proc level {args} {
    set flat {}
    foreach placed $args {lappend flat {*}$placed}
    return $flat
}
lassign [spevra::stack_rows [list [level $kill $pin] [level $inv_n01 $inv_n23 $nbias] \
    [level $drv_n01 $drv_n23 $nsw]] 0 $gap] n_rows n_top
set well_base [spevra::well_base $n_top $margin $ring_width $well_gap]
lassign [spevra::stack_rows [list [level $inv_p01 $inv_p23 $pbias] [level $drv_p01 $drv_p23 $kick $cascode] \
    {} {} {} [concat $switches $dump] [level $bias]] $well_base $gap] p_rows p_top
lassign [spevra::geometry $mirror bbox] mx1 my1 mx2 my2
set mirror_y [expr {$p_top + $gap - $my1}]
set top [expr {$mirror_y + $my2}]

set n_ring [spevra::ring [list name tune_ring_n kind psub net vss width $ring_width \
    box [list [expr {-$margin}] [expr {-$margin}] [expr {$right_edge + $margin}] [expr {$n_top + $margin}]]]]
set p_ring [spevra::ring [list name tune_ring_p kind nwell net vdd width $ring_width \
    box [list [expr {-$margin}] [expr {$well_base - $margin}] \
              [expr {$right_edge + $margin}] [expr {$top + $margin}]]]]

# capacitors: gref's to vdd over the array, and vsw's, its bottom plate on
# vsw, over the logic; drawn here and placed once the lines are routed
set hold [spevra::cmim [list name tune_hold unit 36 weights {1} dummies 0 top gref bottoms {vdd} bus m4 labels 0]]
set steady [spevra::cmim [list name tune_vsw unit 14 weights {1} dummies 0 top vdd bottoms {vsw} bus m4 labels 0]]


spevra::new_cell tune_dac
foreach placed [concat $n_rows $p_rows] {
    spevra::place {*}$placed
}
spevra::place $mirror 0 $mirror_y
spevra::place $n_ring 0 0
spevra::place $p_ring 0 0

set mirror_rows {}
foreach placed [spevra::geometry $mirror rows] {
    lassign $placed cell x y
    lappend mirror_rows [list $cell $x [expr {$y + $mirror_y}]]
}
set rows [concat $n_rows $p_rows $mirror_rows]
set placed_of {}
foreach placed $rows {dict set placed_of [lindex $placed 0] $placed}
proc rows_of {names} {
    variable placed_of
    return [lmap name $names {dict get $placed_of $name}]
}
set array_rows [lsearch -all -inline -index 0 $rows tune_mirror_row*]

# metal3 lines are kept apart only where their heights overlap, so that the
# switch rows and the start-up reuse the places of the logic columns'
# lines; drawn holds each line's x and height
set drawn {}
foreach x [spevra::geometry $mirror taken] {
    lappend drawn [list $x $mirror_y $top]
}
proc height {rows} {
    set y1 1e9
    set y2 -1e9
    foreach placed $rows {
        lassign $placed cell x y
        lassign [spevra::geometry $cell bbox] - b1 - b2
        set y1 [expr {min($y1, $y + $b1)}]
        set y2 [expr {max($y2, $y + $b2)}]
    }
    return [list $y1 $y2]
}
proc taken_over {y1 y2} {
    variable drawn
    set found {}
    foreach line $drawn {
        lassign $line x l1 l2
        if {$l2 > $y1 - 0.5 && $l1 < $y2 + 0.5} {lappend found $x}
    }
    return $found
}
proc lines {rows nets {reach {}}} {
    variable drawn
    lassign [height $rows] y1 y2
    foreach y $reach {
        set y1 [expr {min($y1, $y)}]
        set y2 [expr {max($y2, $y)}]
    }
    lassign [spevra::route $rows $nets [taken_over $y1 $y2]] found
    dict for {net port} $found {
        lappend drawn [list [lindex $port 0] $y1 $y2]
    }
    return $found
}
proc free_x {lo hi y1 y2} {
    variable drawn
    set x [spevra::line_x $lo $hi [taken_over $y1 $y2]]
    if {$x eq ""} {
        spevra::fail tune_dac "no free line between x $lo and $hi from y $y1 to $y2"
    }
    lappend drawn [list $x $y1 $y2]
    return $x
}
proc join {a b y} {
    variable drawn
    spevra::bridge $a $b $y
    foreach point [list $a $b] {
        lassign $point x py
        lappend drawn [list $x [expr {min($py, $y)}] [expr {max($py, $y)}]]
    }
}
proc low_end {port} {
    lassign $port x y1
    return [list $x $y1]
}
proc high_end {port} {
    lassign $port x y1 y2
    return [list $x $y2]
}

# heights of bands free of rows, where bridges cross
lassign [height [rows_of {tune_kill tune_pin}]] - n1_top
lassign [height [rows_of {tune_switch0}]] switch_bottom switch_top
lassign [height [rows_of {tune_drv_p01 tune_drv_p23 tune_kick tune_cascode}]] - p2_top
lassign [height [rows_of {tune_bias}]] bias_bottom bias_top
set band_n1 [expr {$n1_top + $gap / 2.0}]
set band_well [expr {($n_top + $well_base) / 2.0}]

# vsw's capacitor: its bus lies in the band between the wells, and its top
# plate comes down to the vdd line of the first column, carried up for it
lassign [spevra::geometry $steady bbox] sx1
lassign [dict get [spevra::geometry $steady ports] vsw] - - by1 - by2
lassign [dict get [spevra::geometry $steady ports] vdd] - - ty1 - ty2
set steady_y [expr {$band_well - ($by1 + $by2) / 2.0}]
set steady_top [expr {$steady_y + ($ty1 + $ty2) / 2.0}]

# heights of the bridges of g and h, one for each net, in the band below
# the switch rows
proc bridge_y {net} {
    variable p2_top
    set index [lsearch {gref g0 h0 g1 h1 g2 h2 g3 h3 dump_vss} $net]
    return [expr {$p2_top + 0.3 + 0.65 * $index}]
}

# the logic columns: the code pins, g and h of each branch, reserved up to
# the switch rows that g and h are bridged to, and vsw
set ports {}
set vsw_lines {}
foreach pair {01 23} {
    set logic [rows_of [list tune_inv_n$pair tune_inv_p$pair tune_drv_n$pair tune_drv_p$pair]]
    lassign [split $pair ""] first second
    set ports [dict merge $ports [lines $logic [list code$first code$second]]]
    foreach net [list g$first g$second h$first h$second] {
        set ports [dict merge $ports [lines $logic [list $net] [expr {[bridge_y $net] + 0.3}]]]
    }
    lappend vsw_lines [dict get [lines [rows_of [list tune_inv_n$pair tune_drv_n$pair]] {vsw} $band_well] vsw]
}

# the start-up's rrep comes from the cascode down a line of its own in the
# right column, reserved before the bias nets take their places there
set kill_ports [lines [rows_of tune_kill] {rrep start:track vss}]
set rrep_x [free_x [expr {$cascode_x + 0.3}] [expr {$cascode_x + $cascode_width - 0.3}] \
    [expr {$band_n1 - 0.5}] $top]
dict set ports rrep [list $rrep_x {*}[lrange [spevra::route_through [rows_of tune_cascode] rrep $rrep_x] 1 2]]
join [high_end [dict get $kill_ports rrep]] [low_end [dict get $ports rrep]] $band_n1

# bias nets in the right column
lines [rows_of {tune_pin tune_cascode tune_bias}] {vbc}
set rows [rows_of {tune_dump tune_bias}]
lassign [lsearch -inline -index 0 [spevra::features [lindex $rows 0] vbc] 1] - lo hi
spevra::route_through $rows vbc [free_x $lo $hi {*}[height $rows]]
set start [dict get [lines [rows_of {tune_pin tune_kick}] {start}] start]
join [high_end [dict get $kill_ports start]] [low_end $start] [expr {$band_n1 + 0.65}]
lines [rows_of {tune_pin tune_nbias tune_pbias}] {ngate}
set ports [dict merge $ports [lines [rows_of {tune_nbias tune_nsw}] {nbias} [list $top]]]
lines [rows_of {tune_nsw tune_pbias}] {w1}
set ports [dict merge $ports [lines [concat [rows_of tune_bias] $array_rows] {gref} [list [bridge_y gref]]]]
join [high_end [dict get [lines [rows_of tune_pbias] {gref} [list [bridge_y gref]]] gref]] \
    [low_end [dict get $ports gref]] [bridge_y gref]
set ports [dict merge $ports [lines [rows_of tune_pin] {iref}]]
lappend vsw_lines [dict get [lines [rows_of tune_nsw] {vsw} $band_well] vsw]
set ports [dict merge $ports [lines [concat [rows_of tune_cascode] $array_rows] {cas:track}]]

# ties: the inner regions of the rows on vdd or vss and the dummies' strips
# that do not reach the ring, joined where they touch, each group by one
# line that goes on down to its ring's bottom side; the right column's vss
# line is carried up to the dump cascode
proc tie_groups {rows net} {
    set strips {}
    foreach placed $rows {
        lassign $placed cell x0 y0
        foreach strip [spevra::geometry $cell strips] {
            lassign $strip strip_net side x1 y1 x2 y2
            if {$strip_net ne $net || $x0 + $x1 < 0} continue
            lappend strips [list [expr {$x0 + $x1}] [expr {$x0 + $x2}] [expr {$y0 + $y1}]]
        }
    }
    set groups {}
    foreach strip [lsort -real -index 0 $strips] {
        lassign $strip x1 x2 y
        set joined 0
        foreach index [lsearch -all $groups *] {
            lassign [lindex $groups $index] g1 g2 gy
            if {abs($gy - $y) < 0.01 && $x1 <= $g2 + 0.01} {
                lset groups $index [list $g1 [expr {max($g2, $x2)}] $gy]
                set joined 1
            }
        }
        if {!$joined} {lappend groups $strip}
    }
    return $groups
}
proc tie_lines {rows net ring} {
    set lines {}
    lassign [height $rows] - y2
    lassign [spevra::geometry $ring outer] - ring_y1
    foreach group [tie_groups $rows $net] {
        lassign $group x1 x2
        lappend lines [spevra::route_through $rows $net [free_x [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $ring_y1 $y2]]
    }
    return $lines
}
proc to_ring {lines ring} {
    lassign [spevra::geometry $ring outer] ring_x1 ring_y1
    foreach line $lines {
        lassign $line x
        join [spevra::ring_tap $ring 0 0 bottom [expr {$x - $ring_x1}]] [low_end $line] $ring_y1
    }
}
set vss_up [dict get [lines [rows_of {tune_pin tune_nbias}] {vss:track} [list $switch_top]] vss]
set n_rows_all [rows_of {tune_kill tune_inv_n01 tune_inv_n23 tune_drv_n01 tune_drv_n23}]
to_ring [concat [list [dict get $kill_ports vss] $vss_up] [tie_lines $n_rows_all vss $n_ring]] $n_ring
set vdd_lines {}
foreach group {{tune_inv_p01 tune_drv_p01} {tune_inv_p23 tune_drv_p23} {tune_pbias} {tune_kick}} {
    set rows [rows_of $group]
    lassign [height $rows] - y2
    lassign [spevra::geometry $p_ring outer] - ring_y1
    set reach [expr {[llength $vdd_lines] ? $ring_y1 : [list $ring_y1 $steady_top]}]
    lappend vdd_lines [dict get [lines $rows {vdd:track} $reach] vdd]
}
set p_logic [rows_of {tune_inv_p01 tune_inv_p23 tune_drv_p01 tune_drv_p23}]
lappend vdd_lines {*}[tie_lines $p_logic vdd $p_ring]
to_ring $vdd_lines $p_ring

# switch rows: g and h by bridges from their column's lines, each at a
# height of its own below the rows; each branch's inner net and cas up to
# the array; dump by one bridge above the rows to the dump cascode, whose
# vss joins the right column's line, carried up for it
set dump_y [expr {$switch_top + $gap / 2.0}]
set dump_rows [rows_of tune_dump]
set dump_ports [lines $dump_rows {dump} [list $dump_y]]
set dump_ports [dict merge $dump_ports [lines $dump_rows {vss} [list [bridge_y dump_vss]]]]
join [high_end [dict get $dump_ports dump]] [list [lindex [dict get $dump_ports dump] 0] $dump_y] $dump_y
lassign $vss_up vss_x - vss_top
set vss_point [high_end [dict get $dump_ports vss]]
join [list $vss_x $vss_top] $vss_point [bridge_y dump_vss]
foreach k {0 1 2 3} {
    set switch [rows_of tune_switch$k]
    foreach net [list g$k h$k] {
        set y [bridge_y $net]
        lassign [lsearch -inline -index 0 [spevra::features [lindex $switch 0] $net] 1] - lo hi
        lassign [height $switch] - y2
        lassign [dict get $ports $net] x - line_top
        set others [taken_over $line_top $y2]
        set others [lreplace $others [lsearch -real $others $x] [lsearch -real $others $x]]
        if {$x >= $lo && $x <= $hi && [spevra::line_x $x $x $others] ne ""} {
            lappend drawn [list $x $line_top $y2]
            join [high_end [dict get $ports $net]] [high_end [spevra::route_through $switch $net $x]] $y2
            continue
        }
        set x [free_x $lo $hi [expr {$y - 0.3}] $y2]
        join [high_end [dict get $ports $net]] [low_end [spevra::route_through $switch $net $x]] $y
    }
    lines [concat $switch $array_rows] [list b$k cas:track]
    join [high_end [dict get [lines $switch {dump} [list $dump_y]] dump]] \
        [list [lindex [dict get $dump_ports dump] 0] $dump_y] $dump_y
}

# vsw: the three lines joined across the band between the wells
foreach line [lrange $vsw_lines 1 end] {
    join [high_end [lindex $vsw_lines 0]] [high_end $line] $band_well
}

# capacitors: gref's to vdd, over the array, holds the units' gates to vdd
# through a supply step; vsw's, over the logic, takes the gate charge of
# the switches as they turn on
set hold_x [expr {[lindex [dict get $ports gref] 0] + 2.0 - [lindex [spevra::geometry $hold bbox] 0]}]
set hold_y [expr {$bias_top + $gap / 2.0 - ([lindex [dict get [spevra::geometry $hold ports] vdd] 2] + [lindex [dict get [spevra::geometry $hold ports] vdd] 4]) / 2.0}]
spevra::place $hold $hold_x $hold_y
spevra::cap_top $hold $hold_x $hold_y [dict get $ports gref]
set hold_vdd [dict get [lines [concat [rows_of tune_bias] $array_rows] {vdd:track}] vdd]
spevra::cap_bus $hold $hold_x $hold_y $hold_vdd

lassign [lindex $vdd_lines 0] steady_line_x steady_line_bottom steady_line_top
if {$steady_top > $steady_line_top} {
    join [list $steady_line_x $steady_line_top] [list $steady_line_x $steady_top] $steady_top
    set steady_line_top $steady_top
}
set steady_x [expr {$steady_line_x + 2.0 - $sx1}]
spevra::place $steady $steady_x $steady_y
spevra::cap_top $steady $steady_x $steady_y [list $steady_line_x $steady_line_bottom $steady_line_top]
spevra::cap_bus $steady $steady_x $steady_y [list [lindex [lindex $vsw_lines 0] 0] $band_well $band_well]

# rrep and nbias go on up to the top edge, to the regulator above
foreach net {rrep nbias} {
    lassign [dict get $ports $net] x y1 y2
    join [list $x $y2] [list $x $top] $top
    dict set ports $net [list $x $y1 $top]
}
foreach net {code0 code1 code2 code3 iref rrep nbias} {
    spevra::line_pin $net [dict get $ports $net]
}
lassign [spevra::ring_pins [list $n_ring $p_ring] {vss vdd}] x1 y1 x2 y2
set spevra::geometry(tune_dac) [dict create ports $ports rings [list $n_ring $p_ring] \
    bbox [list [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]]]

return tune_dac
