source [file join [file dirname [info script]] frame.tcl]

set mirror [spevra::mirror [list name mirror_123p_core device pmos weights {2 3} reference 1 \
    depth 2 rows 3 gate g source vdd reference_drain g reach [library_reach] labels 0]]
return [library_frame mirror_123p $mirror nwell vdd]
