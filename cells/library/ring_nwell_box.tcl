# a ring round a box given in um, with one pmos unit inside it
set unit [spevra::unit {name ring_nwell_box_unit device pmos gate g source s drain d labels 0}]
set ring [spevra::ring {name ring_nwell_box_ring kind nwell net vdd box {-1.5 -1.5 12.5 4.0} labels 0}]

spevra::new_cell ring_nwell_box
spevra::place $unit 0 0
spevra::place $ring 0 0
lassign [spevra::route [list [list $unit 0 0]] {g s:track d:track}] ports
dict for {port line} $ports {
    spevra::line_pin $port $line
}
spevra::ring_pins [list $ring] {vdd}
return ring_nwell_box
