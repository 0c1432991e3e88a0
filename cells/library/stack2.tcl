source [file join [file dirname [info script]] frame.tcl]

set stack [spevra::stack [list name stack2_core series 2 parallel 1 tie vss reach [library_reach] labels 0]]
return [library_frame stack2 $stack psub vss {g s:track d:track}]
