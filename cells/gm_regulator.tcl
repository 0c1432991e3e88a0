set replica [spevra::subcell gm_replica]
set amp [spevra::subcell gm_amp]

set margin 1.0
set ring_width 0.6
set well_margin 1.0
set low_gap 1.5
set high_gap 1.0

# pass device from vdd to rail, in a well of its own
set pass_gates {vdd out vdd}
set pass_width [spevra::row_span 3]
set pass [spevra::row [list name reg_pass device pmos gates $pass_gates regions {rail rail vdd vdd} \
    sides {bottom top bottom} tracks {rail vdd} tie vdd reach [expr {$margin + $ring_width / 2.0}]]]
lassign [spevra::geometry $pass bbox] px1 py1 px2 py2
set pass_ring [spevra::ring [list name reg_pass_ring kind nwell net vdd width $ring_width \
    box [list [expr {-$margin}] [expr {$py1 - $margin}] [expr {$pass_width + $margin}] [expr {$py2 + $margin}]]]]

# compensation capacitor from the amplifier output to vdd, 0.9 pF, chosen
# with the loop bench over the rail at codes 0, 8 and 15 and with the
# code_step bench, where 0.3 pF let the rail overshoot by 70 mV when the code
# went from 0 to 15. It is drawn over the amplifier, its top plate on vdd
# and its bottom plate, whose bus meets the line of out, on out
set cc [spevra::cmim [list name reg_cc unit 24.5 weights {1} dummies 0 top vdd bottoms {out} bus m4 labels 0]]

# placement, bottom up and flush left: replica, amplifier, then the pass
# device
lassign [spevra::geometry $replica bbox] rx1 ry1 rx2 ry2
lassign [spevra::geometry $amp bbox] ax1 ay1 ax2 ay2
lassign [spevra::geometry $pass_ring outer] qx1 qy1 qx2 qy2
lassign [spevra::geometry $cc bbox] kx1 ky1 kx2 ky2
set replica_x [expr {-$rx1}]
set replica_y [expr {-$ry1}]
set amp_x [expr {-$ax1}]
set amp_y [expr {$replica_y + $ry2 + $low_gap - $ay1}]
set pass_x [expr {$well_margin - $qx1}]
set pass_y [expr {$amp_y + $ay2 + $high_gap + $well_margin - $qy1}]

# the capacitor's bus meets the line of out near its foot, and its top
# plate comes down to a vdd line up from the amplifier's well ring, to the
# right of the lines that cross the well
lassign [spevra::geometry $amp rings] amp_n amp_p

lassign [dict get [spevra::geometry $amp ports] out] out_x out_y1 out_y2
lassign [dict get [spevra::geometry $cc ports] out] - bx1 by1 bx2 by2
set rightmost 0.0
foreach net {out d1 rail} {
    set rightmost [expr {max($rightmost, [lindex [dict get [spevra::geometry $amp ports] $net] 0])}]
}
set vdd_x [expr {$amp_x + $rightmost + $spevra::line_pitch + 0.3}]
set cc_x [expr {$vdd_x + 2.0 - $kx1}]
set cc_y [expr {$amp_y + $out_y1 + 0.5 - ($by1 + $by2) / 2.0}]

spevra::new_cell gm_regulator
spevra::place $replica $replica_x $replica_y
spevra::place $amp $amp_x $amp_y
spevra::place $pass $pass_x $pass_y
spevra::place $pass_ring $pass_x $pass_y
spevra::place $cc $cc_x $cc_y

lassign [spevra::geometry $replica rings] replica_n replica_p
set low [expr {$replica_y + $ry2 + $low_gap / 2.0}]
set high [expr {$amp_y + $ay2 + $high_gap / 2.0}]
set bottom [expr {$replica_y + $ry1}]
set top [expr {max($pass_y + $qy2 + $well_margin, $cc_y + $ky2)}]

# between replica and amplifier
set vcm_low [spevra::line_end $replica $replica_x $replica_y vcm top]
spevra::bridge $vcm_low [spevra::line_end $amp $amp_x $amp_y vcm bottom] [expr {$low - 1.0}]
set rrep_low [spevra::line_end $replica $replica_x $replica_y rrep top]
spevra::bridge $rrep_low [spevra::line_end $amp $amp_x $amp_y rrep bottom] [expr {$low + 1.0}]
set vss_low [spevra::ring_tap $replica_n $replica_x $replica_y top 1.5]
spevra::bridge $vss_low [spevra::ring_tap $amp_n $amp_x $amp_y bottom 1.5] $low

# the replica's well and ring are on rail, which the pass device feeds, so
# that their junctions draw nothing from the tune current; rail comes down
# straight from the amplifier's rail gate to the ring's top side
set amp_rail [spevra::line_end $amp $amp_x $amp_y rail bottom]
lassign [spevra::geometry $replica_p outer] ring_x1
set rail_low [spevra::ring_tap $replica_p $replica_x $replica_y top \
    [expr {[lindex $amp_rail 0] - $replica_x - $ring_x1}]]
spevra::bridge $rail_low $amp_rail [lindex $rail_low 1]

# vcm and rrep run out along the right side, past the amplifier, to the
# cell's top and bottom edges
set right [expr {$amp_x + $ax2}]
set vcm_port [list [expr {$right + 2.5}] $top]
spevra::bridge $vcm_low $vcm_port [expr {$low - 1.0}]
set rrep_port [list [expr {$right + 1.3}] $bottom]
spevra::bridge $rrep_low $rrep_port [expr {$low + 1.0}]

# between amplifier and pass device
proc track_point {placed net along} {
    lassign $placed cell x y
    lassign [dict get [spevra::geometry $cell tracks] $net] track_y x1 x2
    set point [list [expr {$x + $x1 + $along}] [expr {$y + $track_y}]]
    spevra::via 2 3 {*}$point
    return $point
}
proc strip_point {placed net} {
    lassign $placed cell x y
    foreach strip [spevra::geometry $cell strips] {
        lassign $strip strip_net side x1 y1 x2 y2
        if {$strip_net ne $net} continue
        set point [list [expr {$x + ($x1 + $x2) / 2.0}] [expr {$y + ($y1 + $y2) / 2.0}]]
        spevra::via 1 3 {*}$point
        return $point
    }
    error "gm_regulator: no strip of $net in $cell"
}
set pass_placed [list $pass $pass_x $pass_y]
set rail_point [track_point $pass_placed rail 2.0]
spevra::bridge [spevra::line_end $amp $amp_x $amp_y rail top] $rail_point [expr {$high - 1.0}]
spevra::bridge [spevra::line_end $amp $amp_x $amp_y out top] [strip_point $pass_placed out] $high
spevra::bridge [spevra::ring_tap $amp_p $amp_x $amp_y top 1.5] \
    [spevra::ring_tap $pass_ring $pass_x $pass_y bottom 1.5] [expr {$high + 1.0}]

# capacitor: the bus onto the line of out, and the top plate down to a vdd
# line from the amplifier's well ring
spevra::cap_bus $cc $cc_x $cc_y [list [expr {$amp_x + $out_x}] [expr {$amp_y + $out_y1}] [expr {$amp_y + $out_y2}]]
lassign [dict get [spevra::geometry $cc ports] vdd] - - ty1 - ty2
set stack_y [expr {$cc_y + ($ty1 + $ty2) / 2.0}]
lassign [spevra::geometry $amp_p outer] ax1
set vdd_tap [spevra::ring_tap $amp_p $amp_x $amp_y bottom [expr {$vdd_x - $amp_x - $ax1}]]
spevra::bridge $vdd_tap [list $vdd_x $stack_y] $stack_y
spevra::cap_top $cc $cc_x $cc_y [list $vdd_x [lindex $vdd_tap 1] $stack_y]

# nbias comes from the amplifier's tail row down past the replica to the
# bottom edge, where the tune array's line meets it
set nbias_amp [spevra::line_end $amp $amp_x $amp_y nbias bottom]
set nbias_port [list [expr {$replica_x + $rx2 - 4.0}] $bottom]
spevra::bridge $nbias_amp $nbias_port $low

# ports, each a short metal3 line
set ports {}
foreach {net point} [list vcm $vcm_port rrep $rrep_port vss [spevra::ring_tap $replica_n $replica_x $replica_y bottom 1.5] \
        rail $rail_point vdd [spevra::ring_tap $pass_ring $pass_x $pass_y top 1.5] nbias $nbias_port] {
    lassign $point x y
    spevra::point_pin $net $point
    dict set ports $net [list $x $y $y]
}

set spevra::geometry(gm_regulator) [dict create ports $ports \
    bbox [list 0 $bottom [expr {$right + 3.0}] $top]]
return gm_regulator
