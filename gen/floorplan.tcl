# rows stacked from the bottom up
# Each level is a list of cell and x pairs placed at one y; the next level
# starts gap above the highest of them. Returns the placements {cell x y}
# and the top of the last level.
proc spevra::stack_rows {levels base gap} {
    set placed {}
    set y $base
    foreach level $levels {
        set low 0
        set high 0
        foreach {cell x} $level {
            lassign [spevra::geometry $cell bbox] x1 y1 x2 y2
            set low [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
        }
        set y [expr {$y - $low}]
        foreach {cell x} $level {
            lappend placed [list $cell $x $y]
        }
        set y [expr {$y + $high + $gap}]
    }
    return [list $placed [expr {$y - $gap}]]
}

# base of an n-well half placed above a substrate half whose rows end at top:
# the substrate ring, the gap to the n-well, the well's 1 um reach past its
# ring, and the well ring
proc spevra::well_base {top margin ring_width well_gap} {
    return [expr {$top + $margin + $ring_width + $well_gap + 1.0 + $ring_width + $margin}]
}

# a subcell drawn from its recipe, once in a session, in a namespace of its
# own beside the recipe being run
proc spevra::subcell {name} {
    variable subcells
    if {[info exists subcells($name)]} {
        return $subcells($name)
    }
    if {![info exists ::env(SPEVRA_RECIPE)] || $::env(SPEVRA_RECIPE) eq ""} {
        spevra::fail subcell "SPEVRA_RECIPE is not set, so the folder of the recipes is unknown"
    }
    set path [file join [file dirname $::env(SPEVRA_RECIPE)] $name.tcl]
    if {![file readable $path]} {
        spevra::fail subcell "argument name: no recipe $path"
    }
    set cell [namespace eval ::spevra::recipe::$name [list source $path]]
    if {$cell ne $name} {
        spevra::fail subcell "recipe $path returned the cell '$cell', not $name"
    }
    set subcells($name) $cell
    return $cell
}
