source [file join [file dirname [info script]] frame.tcl]

# a ring round a box given in um, with one nmos unit inside it
return [library_ring_box ring_psub_box nmos psub vss]
