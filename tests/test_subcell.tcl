# subcells from their recipes, rows stacked from the bottom up, well base
source [file join $here .. gen spevra.tcl]
set env(SPEVRA_RECIPE) tests/cases/subcells/sub_top.tcl
set ::subcell_runs 0

must_equal "subcell draws the recipe's cell" [spevra::subcell sub_unit] sub_unit
must_equal "a second call draws nothing again" [list [spevra::subcell sub_unit] $::subcell_runs] {sub_unit 1}
must_equal "recipe variables stay in its namespace" [info exists ::inner] 0
must_fail "missing recipe" {spevra::subcell sub_none} {spevra::subcell: argument name: no recipe tests/cases/subcells/sub_none.tcl}
must_fail "recipe of another cell" {spevra::subcell sub_wrong} \
    {spevra::subcell: recipe tests/cases/subcells/sub_wrong.tcl returned the cell 'sub_other', not sub_wrong}
set saved $env(SPEVRA_RECIPE)
set env(SPEVRA_RECIPE) ""
must_fail "no recipe folder" {spevra::subcell sub_fresh} {spevra::subcell: SPEVRA_RECIPE is not set*}
set env(SPEVRA_RECIPE) $saved

# a recipe's procedure reads its own namespace's variables
must_equal "procedure of a recipe reads its namespace" \
    [namespace eval ::spevra::recipe::sub_top_check [list source tests/cases/subcells/sub_top.tcl]] sub_top_width_11.0

# two rows of unequal heights, worked from their boxes: the second starts
# gap above the higher cell of the first level
set low [spevra::unit {name stack_low}]
set high [spevra::row {name stack_high gates {g} regions {s d} sides {top} w 4.0}]
lassign [spevra::geometry $low bbox] - ly1 - ly2
lassign [spevra::geometry $high bbox] - hy1 - hy2
lassign [spevra::stack_rows [list [list $low 0 $high 20] [list $low 0]] 0 1.5] placed top
set second [expr {-min(0, $ly1, $hy1) + max(0, $ly2, $hy2) + 1.5 - min(0, $ly1)}]
must_equal "first level shares one y" [lindex $placed 0 2] [lindex $placed 1 2]
must_equal "second level above the higher cell" [expr {abs([lindex $placed 2 2] - $second) < 1e-9}] 1
must_equal "top of the last level" [expr {abs($top - ($second + max(0, $ly2))) < 1e-9}] 1
must_equal "order of levels matters" [expr {[lindex $placed 2 2] > [lindex $placed 0 2]}] 1
must_equal "well base from its terms" [spevra::well_base 10.0 1.0 0.6 3.0] 17.2

finish
