source [file join $here .. gen spevra.tcl]

# pair rows
must_fail "pair rows 3 is odd" {spevra::pair {name rows3_pair units 6 rows 3 tie vss}} "*rows: 3 is odd*"
must_fail "pair rows 0" {spevra::pair {name rows0_pair rows 0 tie vss}} "*rows*'0'*"
must_fail "pair rows garbled" {spevra::pair {name rowsx_pair rows two tie vss}} "*rows*'two'*"
must_fail "pair units 3 in 2 rows" {spevra::pair {name split_pair units 3 rows 2 tie vss}} "*3 units of each device don't split into 2 rows*"
must_fail "pair odd units a row" {spevra::pair {name odd_row_pair units 6 rows 2 tie vss}} "*units: 3 a row is odd*"
must_fail "pair pattern past the row's units" {spevra::pair {name long_pair units 4 rows 2 pattern ABBAABBA tie vss}} "*has 4 units of A, not 2*"
must_pass "pair rows 1 is a row" {spevra::pair {name rows1_pair units 2 rows 1 tie vss}}
must_equal "pair rows 1 gates as before" [spevra::geometry rows1_pair gates] {vss a b b a vss}

# the cross: ABBA over BAAB, the second row's regions worked from its pattern
must_pass "pair cross of four" {spevra::pair {name cross_pair units 4 rows 2 tie vss}}
set cross_rows [spevra::geometry cross_pair rows]
must_equal "cross has two rows" [llength $cross_rows] 2
must_equal "cross first row" [spevra::geometry [lindex $cross_rows 0 0] gates] {vss a b b a vss}
must_equal "cross second row" [spevra::geometry [lindex $cross_rows 1 0] gates] {vss b a a b vss}
must_equal "cross second row regions" [spevra::geometry [lindex $cross_rows 1 0] regions] {vss vss/db s da s db/vss vss}
must_equal "cross ports" [lsort [dict keys [spevra::geometry cross_pair ports]]] {a b da db s}
must_equal "cross rows share a width" [spevra::geometry [lindex $cross_rows 1 0] width] [spevra::geometry cross_pair width]

# ring round a set of cells: two units, 11 um wide and from -0.2 um to
# 2.48 um high, at x 0 and 14 um, grown by 1 um
spevra::unit {name left_unit labels 0}
spevra::unit {name right_unit labels 0}
must_pass "ring round two cells" {spevra::ring {name cells_ring net vss cells {{left_unit 0 0} {right_unit 14 0}}}}
must_equal "ring box from the cells" [spevra::geometry cells_ring inner] {-1.000 -1.200 26.000 3.480}
must_pass "ring margin 0" {spevra::ring {name margin0_ring net vss margin 0 cells {{left_unit 0 0}}}}
must_equal "ring margin 0 box" [spevra::geometry margin0_ring inner] {0.000 -0.200 11.000 2.480}
must_fail "ring margin -0.005" {spevra::ring {name margin_ring net vss margin -0.005 cells {{left_unit 0 0}}}} "*margin: -0.005*negative*"
must_fail "ring margin off grid" {spevra::ring {name margin_grid_ring net vss margin 1.0025 cells {{left_unit 0 0}}}} "*margin*off the*grid*"
must_fail "ring box and cells" {spevra::ring {name both_ring net vss box {0 0 5 5} cells {{left_unit 0 0}}}} "*give one of them*"
must_fail "ring cell entry garbled" {spevra::ring {name garbled_ring net vss cells {{left_unit 0}}}} "*cells: 'left_unit 0' is not {cell x y}*"
must_fail "ring cell not drawn" {spevra::ring {name nocell_ring net vss cells {{absent_unit 0 0}}}} "*'absent_unit' is no cell drawn*"
must_fail "ring cell placed off grid" {spevra::ring {name offgrid_ring net vss cells {{left_unit 0.0025 0}}}} "*cells*off the*grid*"
must_fail "ring with neither box nor cells" {spevra::ring {name empty_ring net vss}} "*box*not four numbers*"
