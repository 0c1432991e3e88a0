source [file join [file dirname [info script]] frame.tcl]

# the reference is diode-connected on g; eight rows keep every row to
# two drain nets, which the three tracks of a 2 um row hold with vss
set mirror [spevra::mirror [list name mirror_11248_core device nmos weights {1 2 4 8} reference 1 \
    depth 3 rows 8 gate g source vss reference_drain g reach [library_reach] labels 0]]
return [library_frame mirror_11248 $mirror psub vss]
