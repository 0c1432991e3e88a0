source [file join [file dirname [info script]] frame.tcl]

# two nmos units side by side, one ring round both
return [library_ring_cells ring_psub_cells nmos psub vss]
