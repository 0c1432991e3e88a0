source [file join [file dirname [info script]] frame.tcl]

# two pmos units side by side in one well, one ring round both
return [library_ring_cells ring_nwell_cells pmos nwell vdd]
