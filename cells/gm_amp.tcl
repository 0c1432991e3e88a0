set gap 1.5
set margin 1.0
set ring_width 0.6
set well_gap 3.0
set reach [expr {$margin + $ring_width / 2.0}]

# every row centred on the widest, the pair rows with their dummies apart,
# and each row's tie strapped out to its ring
set pair_regions {a/b a/b}
set width [spevra::row_span 6 $pair_regions]
proc reach_for {gates {regions {}}} {
    variable width
    variable reach
    set offset [expr {($width - [spevra::row_span $gates $regions]) / 2.0}]
    return [list reach [expr {$offset + $reach}]]
}

# n side: input pair on rail and rrep, two units a device in a
# common-centroid row, and the tail tapped from vcm, which carries a share
# of the tune current as the replica's tail does, beside two units on nbias
# from the tune reference, which keep the amplifier slewing at the lowest
# codes, where vcm's share is a few tens of picoamps
set amp_pair [spevra::pair [concat [list name amp_pair device nmos units 2 gate_a rail drain_a d1 \
    gate_b rrep drain_b out source tail tie vss] [reach_for 6 $pair_regions]]]
set amp_tail [spevra::row [concat [list name amp_tail device nmos gates {vss nbias nbias vcm vss} \
    regions {vss vss tail vss tail/vss vss} sides {bottom bottom bottom bottom bottom} tracks {tail vss} tie vss] \
    [reach_for 5 {tail/vss}]]]

# p side: mirror load as a common-centroid pair, diode on the rail input,
# output on the rrep input
set amp_load [spevra::pair [concat [list name amp_load device pmos units 2 gate_a d1 drain_a d1 \
    gate_b d1 drain_b out source vdd tie vdd] [reach_for 6 $pair_regions]]]

# rows centred on the widest, n side below and the well above
proc centred {cell} {
    variable width
    return [list $cell [expr {($width - [spevra::geometry $cell width]) / 2.0}]]
}
lassign [spevra::stack_rows [list [centred $amp_tail] [centred $amp_pair]] 0 $gap] n_rows n_top
set well_base [spevra::well_base $n_top $margin $ring_width $well_gap]
lassign [spevra::stack_rows [list [centred $amp_load]] $well_base $gap] p_rows p_top

set n_ring [spevra::ring [list name amp_ring_n kind psub net vss width $ring_width \
    box [list [expr {-$margin}] [expr {-$margin}] [expr {$width + $margin}] [expr {$n_top + $margin}]]]]
set p_ring [spevra::ring [list name amp_ring_p kind nwell net vdd width $ring_width \
    box [list [expr {-$margin}] [expr {$well_base - $margin}] [expr {$width + $margin}] [expr {$p_top + $margin}]]]]

spevra::new_cell gm_amp
foreach placed [concat $n_rows $p_rows] {
    spevra::place {*}$placed
}
spevra::place $n_ring 0 0
spevra::place $p_ring 0 0

set rows [concat $n_rows $p_rows]
lassign [spevra::route $rows {rail rrep vcm nbias d1 out:track tail:track}] ports taken

foreach net {rail rrep vcm nbias out} {
    spevra::line_pin $net [dict get $ports $net]
}
lassign [spevra::ring_pins [list $n_ring $p_ring] {vss vdd}] x1 y1 x2 y2
set spevra::geometry(gm_amp) [dict create bbox [list [expr {$x1 - 1.0}] $y1 [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]] \
    ports $ports rings [list $n_ring $p_ring]]
return gm_amp
