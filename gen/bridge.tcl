# end of a placed port line
proc spevra::line_end {cell x y net end} {
    set ports [spevra::geometry $cell ports]
    if {![dict exists $ports $net]} {
        spevra::fail line_end "cell $cell has no port line for $net"
    }
    lassign [dict get $ports $net] line_x y1 y2
    set line_y [expr {$end eq "top" ? $y2 : $y1}]
    return [list [expr {$x + $line_x}] [expr {$y + $line_y}]]
}

# metal3 tap on a placed ring
proc spevra::ring_tap {ring x y side along} {
    if {$side ni {bottom top}} {
        spevra::fail ring_tap "argument side: '$side' is neither bottom nor top"
    }
    foreach name {x y along} {
        spevra::number ring_tap $name [set $name]
    }
    lassign [spevra::geometry $ring outer] x1 y1 x2 y2
    set width [spevra::geometry $ring width]
    set tap_x [expr {$x + $x1 + $along}]
    if {$tap_x < $x + $x1 + 0.3 || $tap_x > $x + $x2 - 0.3} {
        spevra::fail ring_tap "tap at $along um is off the $side side of ring $ring"
    }
    set tap_y [expr {$y + ($side eq "bottom" ? $y1 : $y2 - $width) + $width / 2.0}]
    spevra::via 1 3 $tap_x $tap_y
    return [list $tap_x $tap_y]
}

proc spevra::point {generator name value} {
    if {[llength $value] != 2} {
        spevra::fail $generator "argument $name: '$value' is not a point x y"
    }
    foreach coordinate $value {
        spevra::number $generator $name $coordinate
    }
    return $value
}

# metal3 from each point to height y, metal4 between them at y
proc spevra::bridge {a b y} {
    spevra::point bridge a $a
    spevra::point bridge b $b
    spevra::number bridge y $y
    lassign $a ax ay
    lassign $b bx by
    set half [expr {$spevra::line_width / 2}]
    foreach {px py} [list $ax $ay $bx $by] {
        spevra::rect m3 [expr {$px - $half}] [expr {min($py, $y) - 0.2}] \
            [expr {$px + $half}] [expr {max($py, $y) + 0.2}]
    }
    if {abs($ax - $bx) > 1e-6} {
        spevra::rect m4 [expr {min($ax, $bx) - 0.2}] [expr {$y - 0.2}] \
            [expr {max($ax, $bx) + 0.2}] [expr {$y + 0.2}]
        spevra::via 3 4 $ax $y
        spevra::via 3 4 $bx $y
    }
}

# metal3 port label at a point
proc spevra::point_pin {net point} {
    spevra::point point_pin point $point
    lassign $point x y
    set half [expr {$spevra::line_width / 2}]
    spevra::pin $net m3 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$y + 0.2}]
}

# box of a placed cell
proc spevra::placed_box {cell x y} {
    lassign [spevra::geometry $cell bbox] x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}
