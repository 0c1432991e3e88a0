# landing places of a net in a placed row
# A net written net:track lands on tracks only, never on gate strips.
proc spevra::features {placed net} {
    set strips 1
    if {[string match *:track $net]} {
        set net [string range $net 0 end-6]
        set strips 0
    }
    lassign $placed cell cx cy
    set found {}
    set tracks [spevra::geometry $cell tracks]
    if {[dict exists $tracks $net]} {
        lassign [dict get $tracks $net] y x1 x2
        lappend found [list 2 [expr {$cx + $x1 + 0.3}] [expr {$cx + $x2 - 0.3}] [expr {$cy + $y}]]
    }
    foreach strip [spevra::geometry $cell strips] {
        lassign $strip strip_net side x1 y1 x2 y2
        if {!$strips || $strip_net ne $net || $x2 - $x1 < 1.0} continue
        lappend found [list 1 [expr {$cx + $x1 + 0.3}] [expr {$cx + $x2 - 0.3}] [expr {$cy + ($y1 + $y2) / 2.0}]]
    }
    return $found
}

# free x for a line between lo and hi, as near the middle as the lines
# already placed allow, or "" where there is none
proc spevra::line_x {lo hi taken} {
    set middle [spevra::snap [expr {($lo + $hi) / 2.0}]]
    for {set step 0} {$step < 1000} {incr step} {
        foreach sign {1 -1} {
            set candidate [spevra::snap [expr {$middle + $sign * $step * 0.3}]]
            if {$candidate < $lo || $candidate > $hi} continue
            set free 1
            foreach other $taken {
                if {abs($candidate - $other) < $spevra::line_pitch} {set free 0}
            }
            if {$free} {return $candidate}
        }
    }
    return ""
}

# metal3 line of each net across placed rows
# The narrowest spans are placed first, each line as near its middle as the
# lines already placed allow.
proc spevra::route {rows nets {taken {}}} {
    set width $spevra::line_width
    set spans {}
    foreach net $nets {
        set features {}
        foreach placed $rows {
            lappend features {*}[spevra::features $placed $net]
        }
        if {![llength $features]} {
            spevra::fail route "net $net is in none of the rows"
        }
        set lo -1e9
        set hi 1e9
        foreach found $features {
            set lo [expr {max($lo, [lindex $found 1])}]
            set hi [expr {min($hi, [lindex $found 2])}]
        }
        if {$lo > $hi} {
            spevra::fail route "the rows of net $net share no span for a line"
        }
        lappend spans [list $net $lo $hi $features]
    }

    set placed_x $taken
    set ports {}
    set ordered {}
    foreach span $spans {
        lappend ordered [linsert $span 0 [expr {[lindex $span 2] - [lindex $span 1]}]]
    }
    foreach span [lmap item [lsort -real -index 0 $ordered] {lrange $item 1 end}] {
        lassign $span net lo hi features
        set x [spevra::line_x $lo $hi $placed_x]
        if {$x eq ""} {
            spevra::fail route "no room for the line of net $net between $lo and $hi"
        }
        lappend placed_x $x
        set net [lindex [split $net :] 0]

        set ys {}
        foreach found $features {
            lassign $found level x1 x2 y
            spevra::via $level 3 $x $y
            lappend ys $y
        }
        set ys [lsort -real $ys]
        spevra::rect m3 [expr {$x - $width / 2}] [expr {[lindex $ys 0] - 0.2}] \
            [expr {$x + $width / 2}] [expr {[lindex $ys end] + 0.2}]
        dict set ports $net [list $x [lindex $ys 0] [lindex $ys end]]
    }
    return [list $ports $placed_x]
}

# port label on a line's top end
proc spevra::line_pin {net port} {
    lassign $port x y1 y2
    set half [expr {$spevra::line_width / 2}]
    spevra::pin $net m3 [expr {$x - $half}] [expr {$y2 - 0.2}] [expr {$x + $half}] [expr {$y2 + 0.2}]
}

# line of a net at a given x
proc spevra::route_at {rows net x {extra {}}} {
    set ys $extra
    foreach placed $rows {
        foreach found [spevra::features $placed $net] {
            lassign $found level x1 x2 y
            if {$x < $x1 - 1e-6 || $x > $x2 + 1e-6} {
                spevra::fail route "the line of net $net at x $x misses its feature at y $y"
            }
            spevra::via $level 3 $x $y
            lappend ys $y
        }
    }
    if {[llength $ys] < 2} {
        spevra::fail route "the line of net $net at x $x joins nothing"
    }
    return [spevra::line_over $x $ys]
}

# line of a net at x through those of its features in the rows that x
# falls on, for a net such as the tie of inner dummies whose features lie
# apart in one row
proc spevra::route_through {rows net x} {
    set ys {}
    foreach placed $rows {
        foreach found [spevra::features $placed $net] {
            lassign $found level x1 x2 y
            if {$x < $x1 - 1e-6 || $x > $x2 + 1e-6} continue
            spevra::via $level 3 $x $y
            lappend ys $y
        }
    }
    if {![llength $ys]} {
        spevra::fail route "the line of net $net at x $x meets none of its features"
    }
    return [spevra::line_over $x $ys]
}

# metal3 line at x over the heights ys, returned as {x y1 y2}
proc spevra::line_over {x ys} {
    set ys [lsort -real $ys]
    set half [expr {$spevra::line_width / 2}]
    spevra::rect m3 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.2}] \
        [expr {$x + $half}] [expr {[lindex $ys end] + 0.2}]
    return [list $x [lindex $ys 0] [lindex $ys end]]
}
