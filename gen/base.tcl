proc spevra::fail {generator message} {
    error "spevra::$generator: $message"
}

proc spevra::options {generator defaults given} {
    if {[llength $given] % 2} {
        spevra::fail $generator "arguments must be key value pairs, got '$given'"
    }
    dict for {key value} $given {
        if {![dict exists $defaults $key]} {
            spevra::fail $generator "unknown argument '$key' (known: [dict keys $defaults])"
        }
    }
    set options [dict merge $defaults $given]
    spevra::check_kit $generator [dict get $options kit]
    return $options
}

proc spevra::check_kit {generator kit} {
    if {$kit ne $spevra::kit} {
        spevra::fail $generator "argument kit: '$kit' is not a kit these generators draw for (only $spevra::kit)"
    }
    set loaded [tech name]
    if {$loaded ne $spevra::kit} {
        spevra::fail $generator "argument kit: magic has technology '$loaded' loaded, not $spevra::kit"
    }
}

# plain decimals only, so that NaN and Inf are refused
proc spevra::number {generator name value} {
    if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        spevra::fail $generator "argument $name: '$value' is not a number"
    }
    return $value
}

proc spevra::on_grid {generator name value} {
    spevra::number $generator $name $value
    set steps [expr {$value / $spevra::grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        spevra::fail $generator "argument $name: $value um is off the $spevra::grid um grid"
    }
    return [spevra::snap $value]
}

proc spevra::whole {generator name value {least 1}} {
    if {![string is integer -strict $value] || $value < $least} {
        spevra::fail $generator "argument $name: '$value' is not a whole number of at least $least"
    }
    return $value
}

proc spevra::device {generator value} {
    if {$value ni {nmos pmos}} {
        spevra::fail $generator "argument device: unknown device '$value' (nmos or pmos)"
    }
    return $value
}

proc spevra::snap {value} {
    return [format %.3f [expr {round($value / $spevra::grid) * $spevra::grid}]]
}

# length for a message
proc spevra::um {value} {
    return [string trimright [string trimright [format %.3f $value] 0] .]
}

# a failed generator deletes every cell it has created, so that a retry
# under the same names can draw again
proc spevra::generator {name arguments body} {
    proc ::spevra::$name $arguments [list spevra::atomic $body]
}

proc spevra::atomic {body} {
    set start [llength $spevra::created]
    set edit [cellname list window]
    set status [catch {uplevel 1 $body} result options]
    if {$status != 1} {
        return $result
    }
    set made [lrange $spevra::created $start end]
    set spevra::created [lrange $spevra::created 0 [expr {$start - 1}]]
    foreach cell [lreverse $made] {
        unset -nocomplain spevra::geometry($cell)
        if {$cell in [cellname list allcells]} {
            cellname delete $cell -noprompt
        }
    }
    if {$edit ne "(UNNAMED)" && $edit in [cellname list allcells]} {
        load $edit
    }
    return -options $options $result
}

proc spevra::new_cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        spevra::fail new_cell "cell '$name' exists already"
    }
    cellname create $name
    load $name
    lappend spevra::created $name
    return $name
}

proc spevra::rect {layer x1 y1 x2 y2} {
    if {$layer ni $spevra::layers} {
        spevra::fail rect "layer '$layer' is not one the generators paint"
    }
    set x1 [spevra::snap $x1]
    set y1 [spevra::snap $y1]
    set x2 [spevra::snap $x2]
    set y2 [spevra::snap $y2]
    if {$x2 <= $x1 || $y2 <= $y1} {
        spevra::fail rect "empty $layer box $x1 $y1 $x2 $y2"
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc spevra::pin {net layer x1 y1 x2 y2} {
    spevra::rect $layer $x1 $y1 $x2 $y2
    box values [spevra::snap $x1]um [spevra::snap $y1]um [spevra::snap $x2]um [spevra::snap $y2]um
    label $net c $layer
    port make
}

# via stack at x y, padded on the metals between
proc spevra::via {from to x y} {
    set half 0.1
    set pad 0.2
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            spevra::rect m$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
        spevra::rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc spevra::place {cell x y} {
    box values [spevra::snap $x]um [spevra::snap $y]um [spevra::snap $x]um [spevra::snap $y]um
    getcell $cell child 0 0 parent [spevra::snap $x]um [spevra::snap $y]um
}

proc spevra::geometry {cell key} {
    if {![info exists spevra::geometry($cell)]} {
        spevra::fail geometry "no geometry recorded for cell '$cell'"
    }
    set record $spevra::geometry($cell)
    if {![dict exists $record {*}$key]} {
        spevra::fail geometry "cell '$cell' has no '$key'"
    }
    return [dict get $record {*}$key]
}
