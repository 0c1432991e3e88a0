source [file join [file dirname [info script]] frame.tcl]

# ABBA over BAAB
set pair [spevra::pair [list name pair4_cross_core units 4 rows 2 tie vss reach [library_reach] labels 0]]
return [library_frame pair4_cross $pair psub vss]
