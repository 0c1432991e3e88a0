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

# ring examples: one unit inside a ring round a given box, or two units
# side by side with one ring round both, of the substrate or n-well kind
proc library_ring_box {name device kind net} {
    set unit [spevra::unit [list name ${name}_unit device $device gate g source s drain d labels 0]]
    set ring [spevra::ring [list name ${name}_ring kind $kind net $net box {-1.5 -1.5 12.5 4.0} labels 0]]
    spevra::new_cell $name
    spevra::place $unit 0 0
    spevra::place $ring 0 0
    lassign [spevra::route [list [list $unit 0 0]] {g s:track d:track}] ports
    dict for {port line} $ports {
        spevra::line_pin $port $line
    }
    spevra::ring_pins [list $ring] [list $net]
    return $name
}

proc library_ring_cells {name device kind net} {
    set left [spevra::unit [list name ${name}_left device $device gate g1 source s1 drain d1 labels 0]]
    set right [spevra::unit [list name ${name}_right device $device gate g2 source s2 drain d2 labels 0]]
    set placed [list [list $left 0 0] [list $right 14.0 0]]
    set ring [spevra::ring [list name ${name}_ring kind $kind net $net cells $placed labels 0]]
    spevra::new_cell $name
    foreach cell $placed {
        spevra::place {*}$cell
    }
    spevra::place $ring 0 0
    foreach cell $placed suffix {1 2} {
        lassign [spevra::route [list $cell] [list g$suffix s$suffix:track d$suffix:track]] ports
        dict for {port line} $ports {
            spevra::line_pin $port $line
        }
    }
    spevra::ring_pins [list $ring] [list $net]
    return $name
}
