set margin 1.0
set ring_width 0.6
set gap 1.5
set well_gap 3.0
set logic_x -18.0
set bias_x -2.5
set cascode_x 40.0
set cascode_w 1.3
set cascode_l 1.6

set reach_left [expr {-$logic_x + $margin + $ring_width / 2.0}]
set reach_ring [expr {$margin + $ring_width / 2.0}]

proc reach_for {x width right_edge} {
    variable logic_x
    variable reach_ring
    return [list reach [expr {$x - $logic_x + $reach_ring}] \
        reach_right [expr {$right_edge - $x - $width + $reach_ring}]]
}

# mirror array: each branch's units join on its own inner net, and one
# switch stack for each branch joins that net to cas, so that an off branch
# leaks through four switches in place of fifteen; the half-unit branch, a
# stack of two units, is always on and goes straight to cas
set mirror [spevra::mirror [list name tune_mirror device pmos weights {1 2 4 8} reference 0 \
    depth 1 rows 8 gate gref source vdd drains {b0 b1 b2 b3} \
    extra {{cas 1 2 ""}} reach $reach_left reach_right $reach_ring route 0 labels 0]]
set right_edge [spevra::geometry $mirror width]

# code inverters from long units, and the cascode and its bias
proc inverter_row {name device tie first second} {
    variable logic_x
    variable right_edge
    set supply [expr {$device eq "pmos" ? "vdd" : "vss"}]
    set params [list name $name device $device gates [list $tie code$first code$second $tie] \
        regions [list n$first n$first $supply n$second n$second] sides {bottom top top bottom} \
        tracks [list n$first $supply n$second] tie $tie]
    return [spevra::row [concat $params [reach_for $logic_x [spevra::row_span 4] $right_edge]]]
}
set p_low [inverter_row tune_inv_p01 pmos vdd 0 1]
set p_high [inverter_row tune_inv_p23 pmos vdd 2 3]
set n_low [inverter_row tune_inv_n01 nmos vss 0 1]
set n_high [inverter_row tune_inv_n23 nmos vss 2 3]

# branch switches, two units in series so that an off branch sees a
# stack below threshold, in pairs that share their cas region
proc switch_row {name first second} {
    variable logic_x
    variable right_edge
    set regions [list vdd vdd/b$first "" cas "" b$second/vdd vdd]
    set params [list name $name device pmos gates [list vdd n$first n$first n$second n$second vdd] \
        regions $regions sides {bottom top top top top bottom} tracks [list b$first cas b$second] tie vdd]
    return [spevra::row [concat $params [reach_for $logic_x [spevra::row_span 6 $regions] $right_edge]]]
}
set switch_low [switch_row tune_switch01 0 1]
set switch_high [switch_row tune_switch23 2 3]

# the reference unit and its always-on switch share one row with the
# cascode bias stack, so that gref and iref each hold one p+ region and
# little junction leakage is taken from the reference current
set bias [spevra::row [concat [list name tune_bias device pmos gates {vdd gref vss iref iref} \
    regions {vdd vdd "" gref "" iref} sides {bottom bottom top top top} tracks {vdd gref iref} tie vdd] \
    [reach_for $bias_x [spevra::row_span 5] $right_edge]]]
# the cascode's one dummy stands apart on vdd, so that no p+ region but the
# cascode's own drain lies on rrep; a dummy on the cas end would need a
# strap to the ring across the inverter row beside it
set cascode_regions {cas rrep/vdd vdd}
set cascode_width [spevra::row_span 2 $cascode_regions $cascode_l]
set cascode [spevra::row [concat [list name tune_cascode device pmos gates {iref vdd} \
    regions $cascode_regions sides {top bottom} tracks {cas rrep} tie vdd \
    w $cascode_w l $cascode_l] [reach_for $cascode_x $cascode_width $right_edge]]]

# placement, bottom up: n-type logic, then in the well the p-type logic
# beside the cascode, the reference and its bias, and the mirror array
lassign [spevra::stack_rows [list [list $n_low $logic_x] [list $n_high $logic_x]] 0 $gap] n_rows n_top
set well_base [spevra::well_base $n_top $margin $ring_width $well_gap]
lassign [spevra::stack_rows [list [list $p_low $logic_x $cascode $cascode_x] [list $p_high $logic_x] \
    [list $bias $bias_x] [list $switch_low $logic_x] [list $switch_high $logic_x]] $well_base $gap] p_rows p_top
lassign [spevra::geometry $mirror bbox] mx1 my1 mx2 my2
set mirror_y [expr {$p_top + $gap - $my1}]
set top [expr {$mirror_y + $my2}]

set n_ring [spevra::ring [list name tune_ring_n kind psub net vss width $ring_width \
    box [list [expr {$logic_x - $margin}] [expr {-$margin}] [expr {$right_edge + $margin}] [expr {$n_top + $margin}]]]]
set p_ring [spevra::ring [list name tune_ring_p kind nwell net vdd width $ring_width \
    box [list [expr {$logic_x - $margin}] [expr {$well_base - $margin}] \
              [expr {$right_edge + $margin}] [expr {$top + $margin}]]]]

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

# switch lines run on down from the array to the inverters
set inverter_rows [lsearch -all -inline -index 0 [concat $n_rows $p_rows] tune_inv_*]
set ports {}
set switch_ports [spevra::geometry $mirror ports]
dict for {net x} [spevra::geometry $mirror switch_lines] {
    lassign [dict get $switch_ports $net] line_x y1 y2
    spevra::route_at $inverter_rows $net $x [list [expr {$y1 + $mirror_y}] [expr {$y2 + $mirror_y}]]
}
set taken [spevra::geometry $mirror taken]

lassign [spevra::route $rows {code0 code1 code2 code3 n0 n1 n2 n3 b0 b1 b2 b3 gref iref vss cas:track rrep:track vdd:track} $taken] ports taken

# ports
foreach net {code0 code1 code2 code3 iref rrep} {
    spevra::line_pin $net [dict get $ports $net]
}
lassign [spevra::ring_pins [list $n_ring $p_ring] {vss vdd}] x1 y1 x2 y2
set spevra::geometry(tune_dac) [dict create ports $ports rings [list $n_ring $p_ring] \
    bbox [list [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]]]

return tune_dac
