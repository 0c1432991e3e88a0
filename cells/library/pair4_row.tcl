source [file join [file dirname [info script]] frame.tcl]

set pair [spevra::pair [list name pair4_row_core units 4 tie vss reach [library_reach] labels 0]]
return [library_frame pair4_row $pair psub vss {a b da:track db:track s:track}]
