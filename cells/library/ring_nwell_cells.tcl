# two pmos units side by side in one well, one ring round both
set left [spevra::unit {name ring_nwell_cells_left device pmos gate g1 source s1 drain d1 labels 0}]
set right [spevra::unit {name ring_nwell_cells_right device pmos gate g2 source s2 drain d2 labels 0}]
set placed [list [list $left 0 0] [list $right 14.0 0]]
set ring [spevra::ring [list name ring_nwell_cells_ring kind nwell net vdd cells $placed labels 0]]

spevra::new_cell ring_nwell_cells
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
spevra::ring_pins [list $ring] {vdd}
return ring_nwell_cells
