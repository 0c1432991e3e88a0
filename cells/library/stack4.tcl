source [file join [file dirname [info script]] frame.tcl]

set stack [spevra::stack [list name stack4_core series 4 parallel 2 fold 2 tie vss reach [library_reach] labels 0]]
return [library_frame stack4 $stack psub vss]
