set core [spevra::subcell gm_core]
set regulator [spevra::subcell gm_regulator]
set dac [spevra::subcell tune_dac]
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

# the right side beside the regulator carries vdd up from the tune array
# and vss down from the core; the rail comes down the core's p ring side
set right [expr {$regulator_x + $rx2}]
lassign [spevra::geometry $dac_p outer] dac_p_x1
lassign [spevra::geometry $core_n outer] core_n_x1 - core_n_x2
set vdd_along [expr {$right + 0.8 - $dac_x - $dac_p_x1}]
set vss_turn [list [expr {$right + 2.0}] [expr {$high - 2.0 * $pitch}]]

# between tune array and regulator
set vss_point [spevra::ring_tap $dac_n $dac_x $dac_y top 0.6]
set regulator_vss [port_point $regulator $regulator_x $regulator_y vss]
spevra::bridge $vss_point $regulator_vss [expr {$low - $pitch}]
spevra::bridge [spevra::line_end $dac $dac_x $dac_y rrep top] \
    [port_point $regulator $regulator_x $regulator_y rrep] $low
spevra::bridge $vss_turn $regulator_vss [expr {$low + $pitch}]

# between regulator and core
spevra::bridge [spevra::ring_tap $core_n $core_x $core_y bottom [expr {$core_n_x2 - $core_n_x1 - 1.0}]] \
    $vss_turn [lindex $vss_turn 1]
set vdd_point [spevra::ring_tap $dac_p $dac_x $dac_y top $vdd_along]
spevra::bridge $vdd_point [port_point $regulator $regulator_x $regulator_y vdd] [expr {$high - $pitch}]
spevra::bridge [port_point $regulator $regulator_x $regulator_y vcm] \
    [spevra::line_end $core $core_x $core_y vcm bottom] $high
lassign [spevra::geometry $core_p outer] px1 py1 px2 py2
set rail_point [list [expr {$core_x + $px2 - [spevra::geometry $core_p width] / 2.0}] \
    [expr {$core_y + ($py1 + $py2) / 2.0}]]
spevra::via 1 3 {*}$rail_point
spevra::bridge $rail_point [port_point $regulator $regulator_x $regulator_y rail] [expr {$high + $pitch}]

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
