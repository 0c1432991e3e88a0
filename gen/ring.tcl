# guard ring around a clear box, given or grown by margin around a set of
# placed cells
spevra::generator ring {params} {
    set defaults {
        kit ihp-sg13g2 name "" kind psub box {} cells {} margin 1.0 width 0.6 net "" well_margin 1.0 labels 1
    }
    set o [spevra::options ring $defaults $params]
    set kind [dict get $o kind]
    if {$kind ni {psub nwell}} {
        spevra::fail ring "argument kind: unknown ring '$kind' (psub or nwell)"
    }
    set box [dict get $o box]
    set cells [dict get $o cells]
    if {[llength $cells] && [llength $box]} {
        spevra::fail ring "arguments box, cells: give one of them, not both"
    }
    if {[llength $cells]} {
        set box [spevra::cells_box ring $cells [spevra::on_grid ring margin [dict get $o margin]]]
    }
    if {[llength $box] != 4} {
        spevra::fail ring "argument box: '$box' is not four numbers x1 y1 x2 y2"
    }
    lassign $box x1 y1 x2 y2
    foreach key {x1 y1 x2 y2} {
        set $key [spevra::on_grid ring box [set $key]]
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        spevra::fail ring "argument box: '$box' is empty"
    }
    set least [expr {$spevra::cut + 0.2}]
    if {$x2 - $x1 < $least - 1e-9 || $y2 - $y1 < $least - 1e-9} {
        spevra::fail ring "argument box: [spevra::um [expr {$x2 - $x1}]] um by [spevra::um [expr {$y2 - $y1}]] um\
            is under the [spevra::um $least] um a side needs for its contacts"
    }
    set w [spevra::on_grid ring width [dict get $o width]]
    if {$w < $spevra::ring_width - 1e-9} {
        spevra::fail ring "argument width: $w um is under the $spevra::ring_width um a contacted ring needs"
    }
    set margin [spevra::on_grid ring well_margin [dict get $o well_margin]]
    if {$kind eq "nwell" && $margin < 0.62} {
        spevra::fail ring "argument well_margin: $margin um is under the 0.62 um well enclosure of hv taps"
    }
    set net [dict get $o net]
    set name [dict get $o name]
    if {$net eq ""} {
        spevra::fail ring "argument net: the ring needs a net"
    }
    if {$name eq ""} {
        spevra::fail ring "argument name: a cell name is needed"
    }

    if {$kind eq "psub"} {
        set diff hvpsd; set contact hvpsc
    } else {
        set diff hvnsd; set contact hvnsc
    }

    spevra::new_cell $name
    set ox1 [expr {$x1 - $w}]
    set oy1 [expr {$y1 - $w}]
    set ox2 [expr {$x2 + $w}]
    set oy2 [expr {$y2 + $w}]
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] [list $x2 $y1 $ox2 $y2]]

    if {$kind eq "nwell"} {
        spevra::rect nwell [expr {$ox1 - $margin}] [expr {$oy1 - $margin}] \
            [expr {$ox2 + $margin}] [expr {$oy2 + $margin}]
    }
    foreach side $sides {
        spevra::rect $diff {*}$side
        spevra::rect m1 {*}$side
    }

    # contacts stop short of the corners, so that no cut pitch breaks there
    set c1 [expr {($w - $spevra::cut) / 2.0}]
    set c2 [expr {$c1 + $spevra::cut}]
    spevra::rect $contact [expr {$x1 + 0.1}] [expr {$oy1 + $c1}] [expr {$x2 - 0.1}] [expr {$oy1 + $c2}]
    spevra::rect $contact [expr {$x1 + 0.1}] [expr {$y2 + $c1}] [expr {$x2 - 0.1}] [expr {$y2 + $c2}]
    spevra::rect $contact [expr {$ox1 + $c1}] [expr {$y1 + 0.1}] [expr {$ox1 + $c2}] [expr {$y2 - 0.1}]
    spevra::rect $contact [expr {$x2 + $c1}] [expr {$y1 + 0.1}] [expr {$x2 + $c2}] [expr {$y2 - 0.1}]

    if {[dict get $o labels]} {
        spevra::pin $net m1 $ox1 $oy1 [expr {$ox1 + $w}] [expr {$oy1 + $w}]
    }
    set spevra::geometry($name) [dict create kind $kind net $net \
        inner [list $x1 $y1 $x2 $y2] outer [list $ox1 $oy1 $ox2 $oy2] width $w]
    return $name
}

# box around placed cells {cell x y}, from their recorded bounding boxes,
# grown by margin on every side
proc spevra::cells_box {generator cells margin} {
    if {$margin < 0} {
        spevra::fail $generator "argument margin: $margin um is negative"
    }
    set box {}
    foreach placed $cells {
        if {[llength $placed] != 3} {
            spevra::fail $generator "argument cells: '$placed' is not {cell x y}"
        }
        lassign $placed cell x y
        foreach key {x y} {
            spevra::on_grid $generator cells [set $key]
        }
        if {[catch {spevra::geometry $cell bbox} bbox]} {
            spevra::fail $generator "argument cells: '$cell' is no cell drawn by a generator"
        }
        lassign $bbox x1 y1 x2 y2
        set placed_box [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
        if {![llength $box]} {
            set box $placed_box
        } else {
            set box [list [expr {min([lindex $box 0], [lindex $placed_box 0])}] \
                [expr {min([lindex $box 1], [lindex $placed_box 1])}] \
                [expr {max([lindex $box 2], [lindex $placed_box 2])}] \
                [expr {max([lindex $box 3], [lindex $placed_box 3])}]]
        }
    }
    lassign $box x1 y1 x2 y2
    return [list [spevra::snap [expr {$x1 - $margin}]] [spevra::snap [expr {$y1 - $margin}]] \
        [spevra::snap [expr {$x2 + $margin}]] [spevra::snap [expr {$y2 + $margin}]]]
}

# ring port labels, and the box the rings cover
# The box takes its left, bottom and right edges from the first ring and
# its top from the last, so it holds rings stacked upwards that are no
# wider than the first.
proc spevra::ring_pins {rings nets} {
    foreach ring $rings net $nets {
        lassign [spevra::geometry $ring outer] x1 y1
        set w [spevra::geometry $ring width]
        spevra::pin $net m1 $x1 $y1 [expr {$x1 + $w}] [expr {$y1 + $w}]
    }
    lassign [spevra::geometry [lindex $rings 0] outer] x1 y1 x2
    lassign [spevra::geometry [lindex $rings end] outer] - - - y2
    return [list $x1 $y1 $x2 $y2]
}
