set margin 1.0
set ring_width 0.6
set gap 1.5
set well_gap 3.0
set logic_x -18.0
set bias_x -2.5
set cascode_x 40.0
set pin_x 33.0
set kill_x 41.0
set kick_x 42.0
set hold_x 16.5
set hold_y 30.0
set cascode_w 1.3
set cascode_l 1.6
set switch_x -6.0
set switch_l 5.0
set switch_w 1.3
set switch_gap 2.0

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

# branch switches, two narrow devices in series so that an off branch sees a
# stack below threshold, one row for each branch, two rows side by side. An
# on switch's channel has its gate at vss and must follow vdd through a step,
# and the charge it takes then comes through the units; that charge grows
# with W L and an off switch's leakage with W / L. The switches are 1.3 um
# wide, the least that holds a row's two tracks, and 5 um long: a third of
# the channel of a 2 um by 10 um unit, and a little less leakage. The
# switches stay on the vdd side of the cascode: an off switch with its drain
# on rrep and its gate on vdd leaked into rrep at ff, 125 C, more as vdd rose
proc switch_regions {k} {
    if {$k % 2 == 0} {
        return [list vdd vdd/b$k "" cas]
    }
    return [list cas "" b$k/vdd vdd]
}
set switch_width [spevra::row_span 3 [switch_regions 0] $switch_l]
set switch_right [expr {$switch_x + $switch_width + $switch_gap}]
# the rows of branches 0 and 2 have their dummy on the left and those of
# branches 1 and 3 on the right, each reaching the ring on its own side, so
# that no dummy stands between the two rows with nothing to tie it to
proc switch_row {name k x} {
    variable switch_l
    variable switch_w
    variable switch_width
    variable right_edge
    if {$k % 2 == 0} {
        set gates [list vdd n$k n$k]
        set sides {bottom top top}
    } else {
        set gates [list n$k n$k vdd]
        set sides {top top bottom}
    }
    set params [list name $name device pmos gates $gates regions [switch_regions $k] \
        sides $sides tracks [list b$k cas] tie vdd w $switch_w l $switch_l]
    set reach [reach_for $x $switch_width $right_edge]
    dict set reach [expr {$k % 2 == 0 ? "reach_right" : "reach"}] 0
    return [spevra::row [concat $params $reach]]
}
set switch_0 [switch_row tune_switch0 0 $switch_x]
set switch_1 [switch_row tune_switch1 1 $switch_right]
set switch_2 [switch_row tune_switch2 2 $switch_x]
set switch_3 [switch_row tune_switch3 3 $switch_right]

# the reference unit and its cascode share one row with the cascode bias
# stack, so that gref and vbc each hold one p+ region and little junction
# leakage is taken from the reference current; the reference's cascode has
# its gate on vbc like the branch cascodes, not on vss, so that its channel
# follows vdd
set bias [spevra::row [concat [list name tune_bias device pmos gates {vdd gref vbc vbc vbc} \
    regions {vdd vdd "" gref "" vbc} sides {bottom bottom top top top} tracks {vdd gref vbc} tie vdd] \
    [reach_for $bias_x [spevra::row_span 5] $right_edge]]]
# the cascode's one dummy stands apart on vdd, so that no p+ region but the
# cascode's own drain lies on rrep; a dummy on the cas end would need a
# strap to the ring across the inverter row beside it
set cascode_regions {cas rrep/vdd vdd}
set cascode_width [spevra::row_span 2 $cascode_regions $cascode_l]
set cascode [spevra::row [concat [list name tune_cascode device pmos gates {vbc vdd} \
    regions $cascode_regions sides {top bottom} tracks {cas rrep} tie vdd \
    w $cascode_w l $cascode_l] [reach_for $cascode_x $cascode_width $right_edge]]]

# the pin's device: an NMOS from vbc to iref with its gate on rrep, so that
# the iref pin sits one NMOS gate voltage below rrep, referred to vss; a vdd
# step then moves no charge through the reference from the pin's capacitance.
# Beside it the start-up device, one unit from vbc to vss with its gate on
# start: a block with no current has rrep at vss and so no current through
# the pin's device, and a sink that stops at vss can't start it. Two units in
# series left their middle node to float: the power-up pulled it below vss
# through their gates, and the pair then fed the reference for far longer
# than the 10 ms by which the block must settle. With its source on rrep
# the device would join the reference's nets to the replica's
set pin_regions {iref vbc vss}
set pin_row [spevra::row [concat [list name tune_pin device nmos gates {rrep start} \
    regions $pin_regions sides {top top} tracks {iref vbc} tie vss] \
    [reach_for $pin_x [spevra::row_span 2 $pin_regions] $right_edge]]]

# start is lifted with vdd at power-up through the PMOS capacitor to vdd and
# held at vss by the NMOS with its gate on rrep once the block runs; neither
# draws a static current
set kill_regions {start vss}
set kill_row [spevra::row [concat [list name tune_kill device nmos gates {rrep} \
    regions $kill_regions sides {top} tracks {start} tie vss] \
    [reach_for $kill_x [spevra::row_span 1 $kill_regions] $right_edge]]]
set kick_regions {vdd vdd}
set kick_row [spevra::row [concat [list name tune_kick device pmos gates {start} \
    regions $kick_regions sides {top} tracks {vdd} tie vdd] \
    [reach_for $kick_x [spevra::row_span 1 $kick_regions] $right_edge] {reach 0}]]

# placement, bottom up: n-type logic beside the pin's device, then in the
# well the p-type logic beside the cascode, the reference and its bias, and
# the mirror array
lassign [spevra::stack_rows [list [list $n_low $logic_x $kill_row $kill_x] [list $n_high $logic_x $pin_row $pin_x]] 0 $gap] n_rows n_top
set well_base [spevra::well_base $n_top $margin $ring_width $well_gap]
lassign [spevra::stack_rows [list [list $p_low $logic_x $cascode $cascode_x] [list $p_high $logic_x $kick_row $kick_x] \
    [list $bias $bias_x] [list $switch_0 $switch_x $switch_1 $switch_right] \
    [list $switch_2 $switch_x $switch_3 $switch_right]] $well_base $gap] p_rows p_top
lassign [spevra::geometry $mirror bbox] mx1 my1 mx2 my2
set mirror_y [expr {$p_top + $gap - $my1}]
set top [expr {$mirror_y + $my2}]

set n_ring [spevra::ring [list name tune_ring_n kind psub net vss width $ring_width \
    box [list [expr {$logic_x - $margin}] [expr {-$margin}] [expr {$right_edge + $margin}] [expr {$n_top + $margin}]]]]
set p_ring [spevra::ring [list name tune_ring_p kind nwell net vdd width $ring_width \
    box [list [expr {$logic_x - $margin}] [expr {$well_base - $margin}] \
              [expr {$right_edge + $margin}] [expr {$top + $margin}]]]]

# gref's capacitor to vdd, drawn here and placed once the lines are routed
set hold [spevra::cmim [list name tune_hold unit 36 weights {1} dummies 0 top gref bottoms {vdd} bus m4 labels 0]]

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

# vbc takes one line from the pin's device by the cascode's gate to the bias
# row; cas takes two, from the cascode and from the switch rows, which share
# no span, each to the array's cas track; start joins the start-up's three
# devices; vss and vdd join the logic rows, whose dummy strips reach the
# ring, apart from the pin's and start-up's rows, which reach the ring on
# their right
set placed_of {}
foreach placed $rows {dict set placed_of [lindex $placed 0] $placed}
proc rows_of {names} {
    variable placed_of
    return [lmap name $names {dict get $placed_of $name}]
}
lassign [spevra::route [rows_of {tune_pin tune_cascode tune_bias}] {vbc} $taken] pin_ports taken
lassign [spevra::route $rows {rrep iref} $taken] rrep_ports taken
lassign [spevra::route [rows_of {tune_pin tune_kill tune_kick}] {start} $taken] start_ports taken
set array_rows [lsearch -all -inline -index 0 $rows tune_mirror_row*]
lassign [spevra::route [concat [rows_of tune_cascode] $array_rows] {cas:track} $taken] cas_ports taken
foreach pair {{tune_switch0 tune_switch2} {tune_switch1 tune_switch3}} {
    lassign [spevra::route [concat [rows_of $pair] $array_rows] {cas:track} $taken] switch_cas_ports taken
}
set logic_rows [lsearch -all -inline -not -index 0 $rows {tune_[pk]i*}]
lassign [spevra::route $logic_rows {code0 code1 code2 code3 n0 n1 n2 n3 b0 b1 b2 b3 gref vss vdd:track} $taken] ports taken
set ports [dict merge $ports $rrep_ports [dict create vbc [dict get $pin_ports vbc]]]

# gref's capacitor to vdd, over the array on metal5 and up: the pin's
# 1 pF follows rrep through the pin's device, and the charge it takes
# comes through the reference, so gref needs more than twice the pin's
# capacitance to vdd for that loop to stay below unity gain. Its top plate
# comes down to the gref line on the left, and its metal4 bus meets the
# vdd line below it
spevra::place $hold $hold_x $hold_y
lassign [dict get $ports gref] gref_x
lassign [dict get $ports vdd] vdd_x vdd_y1 vdd_y2
lassign [dict get [spevra::geometry $hold ports] gref] - tx1 ty1 tx2 ty2
set stack_y [expr {$hold_y + ($ty1 + $ty2) / 2.0}]
spevra::rect m7 [expr {$gref_x - 1.0}] [expr {$hold_y + $ty1}] [expr {$hold_x + $tx2}] [expr {$hold_y + $ty2}]
spevra::cmim_via via6 $gref_x $stack_y $spevra::top_plate_least
spevra::rect m6 [expr {$gref_x - 1.0}] [expr {$stack_y - 1.0}] [expr {$gref_x + 1.0}] [expr {$stack_y + 1.0}]
spevra::cmim_via via5 $gref_x $stack_y $spevra::tie_via
spevra::rect m5 [expr {$gref_x - 0.5}] [expr {$stack_y - 0.5}] [expr {$gref_x + 0.5}] [expr {$stack_y + 0.5}]
spevra::via 3 5 $gref_x $stack_y
lassign [dict get [spevra::geometry $hold ports] vdd] - bx1 by1 bx2 by2
set bus_y [expr {$hold_y + ($by1 + $by2) / 2.0}]
if {$bus_y < $vdd_y1 || $bus_y > $vdd_y2} {
    spevra::fail tune_dac "the capacitor's bus at y $bus_y misses the vdd line ($vdd_y1 to $vdd_y2)"
}
spevra::rect m4 [expr {min($vdd_x - 0.2, $hold_x + $bx1)}] [expr {$hold_y + $by1}] \
    [expr {max($vdd_x + 0.2, $hold_x + $bx2)}] [expr {$hold_y + $by2}]
spevra::via 3 4 $vdd_x $bus_y

# ports
foreach net {code0 code1 code2 code3 iref rrep} {
    spevra::line_pin $net [dict get $ports $net]
}
lassign [spevra::ring_pins [list $n_ring $p_ring] {vss vdd}] x1 y1 x2 y2
set spevra::geometry(tune_dac) [dict create ports $ports rings [list $n_ring $p_ring] \
    bbox [list [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]]]

return tune_dac
