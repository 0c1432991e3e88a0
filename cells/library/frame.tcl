set library_margin 1.0
set library_ring_width 0.6

# an example cell: the generator's cell at the origin inside a guard ring
# drawn round it, its tie and taps reaching the ring; ports are routed
# here for a single row, or taken from the lines the generator routed
proc library_frame {name inner kind net {nets {}}} {
    set placed [list [list $inner 0 0]]
    set ring [spevra::ring [list name ${name}_ring kind $kind net $net cells $placed \
        margin $::library_margin width $::library_ring_width labels 0]]

    spevra::new_cell $name
    spevra::place $inner 0 0
    spevra::place $ring 0 0
    if {[llength $nets]} {
        lassign [spevra::route $placed $nets] ports
    } else {
        set ports [spevra::geometry $inner ports]
    }
    dict for {port line} $ports {
        spevra::line_pin $port $line
    }
    lassign [spevra::ring_pins [list $ring] [list $net]] x1 y1 x2 y2
    set spevra::geometry($name) [dict create ports $ports rings [list $ring] \
        bbox [list $x1 $y1 $x2 $y2]]
    return $name
}

# the reach that carries a tie or tap strap onto the middle of the ring
proc library_reach {} {
    return [expr {$::library_margin + $::library_ring_width / 2.0}]
}
