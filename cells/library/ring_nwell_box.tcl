source [file join [file dirname [info script]] frame.tcl]

# a ring round a box given in um, with one pmos unit inside it
return [library_ring_box ring_nwell_box pmos nwell vdd]
