set inner [spevra::subcell sub_unit]
proc width_of {} {
    variable inner
    return [spevra::geometry $inner width]
}
set width [width_of]
return sub_top_width_$width
