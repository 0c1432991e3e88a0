source [file join $here .. gen spevra.tcl]

proc centroid {points} {
    set x 0.0
    set y 0.0
    foreach point $points {
        set x [expr {$x + [lindex $point 0]}]
        set y [expr {$y + [lindex $point 1]}]
    }
    set count [llength $points]
    return [format "%.3f %.3f" [expr {$x / $count}] [expr {$y / $count}]]
}

proc point {xy} {
    return [format "%.3f %.3f" {*}$xy]
}

# arguments
must_fail "cmim refuses kit nokit" {spevra::cmim {kit nokit name nokit_cmim}} "*kit*'nokit'*"
must_fail "garbled argument list" {spevra::cmim {name odd_cmim unit}} "*key value pairs*"
must_fail "unknown argument" {spevra::cmim {name guard_cmim guard 1}} "*unknown argument 'guard'*"
must_fail "unit garbled" {spevra::cmim {name ten_cmim unit ten}} "*argument unit*'ten'*"
must_fail "unit off grid" {spevra::cmim {name offgrid_cmim unit 10.0025}} "*argument unit: 10.0025*off the 0.005 um grid*"
must_fail "weight 1.5" {spevra::cmim {name w15_cmim weights {1 1.5}}} "*argument weights*'1.5'*"
must_fail "weight 0" {spevra::cmim {name w0_cmim weights {1 0}}} "*argument weights*'0'*"
must_fail "no weights" {spevra::cmim {name none_cmim weights {}}} "*argument weights: no branch*"
must_fail "dummies -1" {spevra::cmim {name dummies_cmim dummies -1}} "*argument dummies*'-1'*"
must_fail "bottoms one short" {spevra::cmim {name short_cmim weights {1 2} bottoms {a}}} "*argument bottoms: 1 nets for 2 weights*"
must_fail "top among bottoms" {spevra::cmim {name same_cmim weights {1 2} top a bottoms {a b}}} "*must be distinct*"
must_fail "tie on a bottom net" {spevra::cmim {name tie_cmim weights {1 2} bottoms {a b} tie b}} "*argument tie: 'b'*"
must_fail "no name" {spevra::cmim {weights {1}}} "*argument name*"

# unit limits: MIM.a and MIM.f give a square of at least 1.145 um on the
# grid, MIM.g one of at most 75 um
must_equal "mim limits" [spevra::cmim_limits] {1.145 75.000}
must_fail "unit 1.14" {spevra::cmim {name u1140_cmim unit 1.14 weights {1 1}}} "*argument unit: 1.14*outside*1.145 um to 75.000 um*"
must_pass "unit 1.145" {spevra::cmim {name u1145_cmim unit 1.145 weights {1 1}}}
must_fail "unit 75.005" {spevra::cmim {name u75005_cmim unit 75.005 weights {1 1}}} "*argument unit: 75.005*outside*"
must_pass "unit 75" {spevra::cmim {name u75_cmim unit 75 weights {1 1} dummies 0}}

# core grids: fewest spare slots, no side over twice the other, then squarest
must_equal "grid of 8" [spevra::cmim_grid 8] {4 2}
must_equal "grid of 15" [spevra::cmim_grid 15] {5 3}
must_equal "grid of 16" [spevra::cmim_grid 16] {4 4}
must_equal "grid of 7 keeps a spare" [spevra::cmim_grid 7] {4 2}
must_equal "grid of 1" [spevra::cmim_grid 1] {1 1}

# placement from the rule above, rows from the bottom: the two single units
# share the pair next to the centre, 2 takes the other inner pair, 4 the
# outer two
must_equal "1:1:2:4 placement" [spevra::cmim_place {1 1 2 4} 4 2] {3 0 2 3 3 2 1 3}
must_equal "1:2:4:8 centre to the single unit" [lindex [spevra::cmim_place {1 2 4 8} 5 3] 7] 0
must_equal "3:1:1:2 centre to the lightest odd branch" [lindex [spevra::cmim_place {3 1 1 2} 3 3] 4] 1
must_equal "1:1:1 spare beside the odd one out" [spevra::cmim_place {1 1 1} 2 2] {0 2 -1 1}

# geometry of the 1:1:2:4 array of 10 um units from the unit rules: a plate of
# 10 + 2 x 0.6 = 11.2 um, a channel of 3 x 0.6 = 1.8 um for two trunks, so
# a pitch of 13.0 um by 11.2 + 0.6 = 11.8 um; the core is columns 1 to 4 and
# rows 1 and 2 inside the ring, its centre at 2.5 x 13.0 + 1.8 + 0.6 + 5 =
# 39.9 um and 1.5 x 11.8 + 0.6 + 5 = 23.3 um
set cell [spevra::cmim {name ratio_cmim unit 10 weights {1 1 2 4} dummies 1 top t bottoms {b0 b1 b2 b3}}]
must_equal "1:1:2:4 pitch" [spevra::geometry $cell pitch] {13.000 11.800}
must_equal "1:1:2:4 grid with ring" [spevra::geometry $cell grid] {6 4}
must_equal "1:1:2:4 centre" [point [spevra::geometry $cell centre]] {39.900 23.300}
must_equal "branch 2 centroid on the centre" [centroid [spevra::geometry $cell {units 2}]] {39.900 23.300}
must_equal "branch 3 centroid on the centre" [centroid [spevra::geometry $cell {units 3}]] {39.900 23.300}
must_equal "branch 0 below left of the centre" [centroid [spevra::geometry $cell {units 0}]] {33.400 17.400}
must_equal "branch 1 above right of the centre" [centroid [spevra::geometry $cell {units 1}]] {46.400 29.200}
must_equal "1:1:2:4 ports" [lsort [dict keys [spevra::geometry $cell ports]]] {b0 b1 b2 b3 t}
must_equal "top port on topmetal2" [lindex [spevra::geometry $cell {ports t}] 0] m7

# with a centre slot every branch of 1:2:4:8 is centred
set cell [spevra::cmim {name binary_cmim unit 5 weights {1 2 4 8}}]
set centre [point [spevra::geometry $cell centre]]
foreach branch {0 1 2 3} {
    must_equal "1:2:4:8 branch $branch centroid on the centre" [centroid [spevra::geometry $cell [list units $branch]]] $centre
}

# dummies on a net of their own get a bus and a port
set cell [spevra::cmim {name tied_cmim unit 10 weights {1 1 2 4} tie vss}]
must_equal "tie port" [lsort [dict keys [spevra::geometry $cell ports]]] {b0 b1 b2 b3 t vss}
must_equal "tie trunks in the ring columns" [lindex [spevra::geometry $cell trunks] 0] 4

# a metal4 bus serves one bottom net and leaves metal3 free; two nets or a
# tie bus beside one bottom net must fail, as must a layer it does not know
set cell [spevra::cmim {name m4_cmim unit 10 weights {2} dummies 0 top t bottoms {vdd} bus m4}]
must_equal "metal4 bus port" [lindex [spevra::geometry $cell {ports vdd}] 0] m4

# what a cell draws on a layer, as magic's selection of it over the cell
proc drawn_on {cell layer} {
    load $cell
    select top cell
    expand
    select clear
    select area $layer
    set found [lindex [what -list] 0]
    select clear
    return $found
}
must_equal "metal4 bus leaves metal3 free" [drawn_on m4_cmim m3] {}
must_equal "metal4 bus draws no via3" [drawn_on m4_cmim via3] {}
set cell [spevra::cmim {name m3bus_cmim unit 10 weights {2} dummies 0 top t bottoms {vdd}}]
must_equal "metal3 bus draws metal3" [drawn_on m3bus_cmim m3] metal3
must_equal "metal3 bus draws via3" [drawn_on m3bus_cmim via3] via3
must_fail "metal4 bus for two nets" {spevra::cmim {name m4two_cmim weights {1 1} bus m4}} "*argument bus: a metal4 bus serves one net, not 2*"
must_fail "metal4 bus beside a tie bus" {spevra::cmim {name m4tie_cmim weights {1} bottoms {a} tie vss bus m4}} "*argument bus: a metal4 bus serves one net, not 2*"
must_fail "bus on metal2" {spevra::cmim {name m2_cmim weights {1} bus m2}} "*argument bus: 'm2' is neither m3 nor m4*"
