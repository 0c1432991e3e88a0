# two nmos units side by side, one ring round both
set left [spevra::unit {name ring_psub_cells_left device nmos gate g1 source s1 drain d1 labels 0}]
set right [spevra::unit {name ring_psub_cells_right device nmos gate g2 source s2 drain d2 labels 0}]
set placed [list [list $left 0 0] [list $right 14.0 0]]
set ring [spevra::ring [list name ring_psub_cells_ring kind psub net vss cells $placed labels 0]]

spevra::new_cell ring_psub_cells
foreach cell $placed {
    spevra::place {*}$cell
}
spevra::place $ring 0 0
foreach cell $placed suffix {1 2} {
    lassign [spevra::route [list $cell] [list g$suffix s$suffix:track d$suffix:track]] ports
    dict for {port line} $ports {
        spevra::line_pin $port $line
    }
}
spevra::ring_pins [list $ring] {vss}
return ring_psub_cells
