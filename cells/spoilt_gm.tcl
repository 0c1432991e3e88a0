set core [spevra::subcell gm_core]
set regulator [spevra::subcell gm_regulator]
set dac [spevra::subcell tune_dac]

# filter on the replica supply, about 130 fF from rrep to vss. When the
# whole array is steered onto rrep at once (code 0 to 15), the replica's
# spoilt-source node lags and rrep overshoots; more capacitance would slow
# the change from 15 to 0
set filter [spevra::cmim [list name rrep_filter unit 6.5 weights {1} dummies 0 top rrep bottoms {vss} \
    bus m4 labels 0]]

set well_gap 1.5
set pitch 1.0

# one column, flush left: tune array, regulator, core
lassign [spevra::geometry $dac bbox] dx1 dy1 dx2 dy2
lassign [spevra::geometry $regulator bbox] rx1 ry1 rx2 ry2
lassign [spevra::geometry $core bbox] cx1 cy1 cx2 cy2
set dac_x [expr {-$dx1}]
set dac_y [expr {-$dy1}]
set top_of_dac [expr {$dac_y + $dy2}]
set regulator_x [expr {-$rx1}]
set regulator_y [expr {$top_of_dac + $well_gap - $ry1}]
set top_of_regulator [expr {$regulator_y + $ry2}]
set core_x [expr {-$cx1}]
set core_y [expr {$top_of_regulator + $well_gap - $cy1}]

spevra::new_cell spoilt_gm
spevra::place $dac $dac_x $dac_y
spevra::place $regulator $regulator_x $regulator_y
spevra::place $core $core_x $core_y

lassign [spevra::geometry $dac rings] dac_n dac_p
lassign [spevra::geometry $core rings] core_n core_p
set low [expr {$top_of_dac + $well_gap / 2.0}]
set high [expr {$top_of_regulator + $well_gap / 2.0}]

proc port_point {cell x y net} {
    lassign [dict get [spevra::geometry $cell ports] $net] px py
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

# the right side beside the regulator carries vdd up from the tune array,
# which it leaves at the right end of its well ring, and vss down from the
# core; the rail comes down the core's p ring side
set right [expr {$regulator_x + $rx2}]
lassign [spevra::geometry $dac_p outer] dac_p_x1 - dac_p_x2
lassign [spevra::geometry $core_n outer] core_n_x1 - core_n_x2
set vdd_along [expr {$dac_p_x2 - $dac_p_x1 - 1.0}]
set vdd_side [list [expr {$right + 0.8}] [expr {$low - 2.0 * $pitch}]]
set vss_turn [list [expr {$right + 2.0}] [expr {$high - 2.0 * $pitch}]]

# between tune array and regulator
set vss_point [spevra::ring_tap $dac_n $dac_x $dac_y top 0.6]
set regulator_vss [port_point $regulator $regulator_x $regulator_y vss]
spevra::bridge $vss_point $regulator_vss [expr {$low - $pitch}]
spevra::bridge [spevra::line_end $dac $dac_x $dac_y rrep top] \
    [port_point $regulator $regulator_x $regulator_y rrep] $low
spevra::bridge $vss_turn $regulator_vss [expr {$low + $pitch}]
spevra::bridge [spevra::line_end $dac $dac_x $dac_y nbias top] \
    [port_point $regulator $regulator_x $regulator_y nbias] [expr {$low + 2.0 * $pitch}]

# between regulator and core
spevra::bridge [spevra::ring_tap $core_n $core_x $core_y bottom [expr {$core_n_x2 - $core_n_x1 - 1.0}]] \
    $vss_turn [lindex $vss_turn 1]
set vdd_point [spevra::ring_tap $dac_p $dac_x $dac_y top $vdd_along]
spevra::bridge $vdd_point $vdd_side [lindex $vdd_side 1]
spevra::bridge $vdd_side [port_point $regulator $regulator_x $regulator_y vdd] [expr {$high - $pitch}]
spevra::bridge [port_point $regulator $regulator_x $regulator_y vcm] \
    [spevra::line_end $core $core_x $core_y vcm bottom] $high
lassign [spevra::geometry $core_p outer] px1 py1 px2 py2
set rail_point [list [expr {$core_x + $px2 - [spevra::geometry $core_p width] / 2.0}] \
    [expr {$core_y + ($py1 + $py2) / 2.0}]]
spevra::via 1 3 {*}$rail_point
spevra::bridge $rail_point [port_point $regulator $regulator_x $regulator_y rail] [expr {$high + $pitch}]

# the filter in the free column right of the tune array, its top plates
# on an rrep line down from the join at low, its buses on the vss line
lassign [spevra::geometry $filter bbox] fx1 fy1 fx2 fy2
set rrep_x [expr {$dac_x + $dx2 + 1.2}]
set filter_x [expr {$rrep_x + 2.0 - $fx1}]
set vss_x [lindex $vss_turn 0]
spevra::via 3 4 $rrep_x $low
set filter_y [expr {$dac_y + $dy1 + 1.0 - $fy1}]
set lowest {}
foreach k {0 1} {
    set y [expr {$filter_y + $k * ($fy2 - $fy1 + 1.0)}]
    spevra::place $filter $filter_x $y
    lassign [dict get [spevra::geometry $filter ports] vss] - - by1 - by2
    lassign [dict get [spevra::geometry $filter ports] rrep] - - ty1 - ty2
    set bus_y [expr {$y + ($by1 + $by2) / 2.0}]
    set stack_y [expr {$y + ($ty1 + $ty2) / 2.0}]
    if {![llength $lowest]} {
        set lowest [list $bus_y $stack_y]
        spevra::bridge [list $vss_x [expr {$low + $pitch}]] [list $vss_x $bus_y] $bus_y
        spevra::bridge [list $rrep_x $low] [list $rrep_x $stack_y] $stack_y
    }
    spevra::cap_bus $filter $filter_x $y [list $vss_x [expr {[lindex $lowest 0] - 0.2}] [expr {$low + $pitch}]]
    spevra::cap_top $filter $filter_x $y [list $rrep_x [expr {[lindex $lowest 1] - 0.2}] $low]
}

# ports
foreach net {inp inn outp outn} {
    spevra::point_pin $net [spevra::line_end $core $core_x $core_y $net top]
}
spevra::point_pin vcm [spevra::line_end $core $core_x $core_y vcm top]
foreach net {iref code0 code1 code2 code3} {
    spevra::point_pin $net [spevra::line_end $dac $dac_x $dac_y $net top]
}
spevra::point_pin vss $vss_point
spevra::point_pin vdd $vdd_point
spevra::point_pin rail $rail_point

return spoilt_gm
