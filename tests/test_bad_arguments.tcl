source [file join $here .. gen spevra.tcl]

# a refused call must name the generator and its argument, and leave no cell behind
proc refused {name script pattern} {
    set before [cellname list allcells]
    uplevel 1 [list must_fail $name $script $pattern]
    set left [lmap cell [cellname list allcells] {expr {$cell in $before ? [continue] : $cell}}]
    must_equal "$name leaves no cell" [lsort $left] {}
}

# core, odd units
refused "core units 3 diode 1" {spevra::core {name odd3_core units 3 diode 1}} \
    "spevra::core: argument units: 3 is odd*"
refused "core units 5 diode 1" {spevra::core {name odd5_core units 5 diode 1}} \
    "spevra::core: argument units: 5 is odd*"
refused "core units 3 diode 0" {spevra::core {name odd3_pair_core units 3}} \
    "spevra::core: argument units: 3 is odd*"
must_pass "core units 1 diode 1" {spevra::core {name one_core units 1 tail_units 2 diode 1}}

# core, spacings just under and at the least
refused "core gap -1.5" {spevra::core {name gap_core gap -1.5}} \
    "spevra::core: argument gap: -1.5 um is under the 0.18 um*"
refused "core gap -20" {spevra::core {name gap20_core gap -20}} \
    "spevra::core: argument gap: -20 um is under*"
refused "core gap 0.175" {spevra::core {name gap175_core gap 0.175}} \
    "spevra::core: argument gap: 0.175 um is under the 0.18 um*"
refused "core well_gap -10" {spevra::core {name well_core well_gap -10}} \
    "spevra::core: argument well_gap: -10 um is under the 0.62 um*"
refused "core well_gap 0.615" {spevra::core {name well615_core well_gap 0.615}} \
    "spevra::core: argument well_gap: 0.615 um is under the 0.62 um*"
refused "core margin -1" {spevra::core {name margin_core margin -1}} \
    "spevra::core: argument margin: -1 um is under the 0.21 um*"
refused "core margin 0.205" {spevra::core {name margin205_core margin 0.205}} \
    "spevra::core: argument margin: 0.205 um is under the 0.21 um*"
refused "core ring_width 0.3" {spevra::core {name ring_core ring_width 0.3}} \
    "spevra::core: argument ring_width: 0.3 um is under the 0.5 um*"
refused "core rail empty" {spevra::core {name rail_core rail {}}} \
    "spevra::core: argument rail: *"
refused "core rail on vss" {spevra::core {name vss_core rail vss}} \
    "spevra::core: argument rail: 'vss' is a net of the core*"

# the least spacings draw clean in magic's own drc
must_pass "core at the least spacings" {
    spevra::core {name least_core units 2 tail_units 4 gap 0.18 well_gap 0.62 margin 0.21 ring_width 0.5}
}
load least_core
select top cell
drc check
drc catchup
must_equal "core at the least spacings has no drc error" [drc list count total] 0

# unit, mirror
refused "unit source on drain" {spevra::unit {name short_unit source a drain a}} \
    "spevra::unit: arguments source, drain: nets must differ*"
refused "mirror without weights" {spevra::mirror {name empty_mirror weights {}}} \
    "spevra::mirror: argument weights: no branch given*"

# ring, and a retry under the same name
refused "ring box 0.005 wide" {spevra::ring {name tiny_ring net vss box {0 0 0.005 0.005}}} \
    "spevra::ring: argument box: 0.005 um by 0.005 um is under the 0.36 um*"
refused "ring box 0.355 wide" {spevra::ring {name tiny_ring net vss box {0 0 0.355 0.36}}} \
    "spevra::ring: argument box: 0.355 um by 0.36 um is under the 0.36 um*"
must_pass "ring retried with a good box" {spevra::ring {name tiny_ring net vss box {0 0 0.36 0.36}}}
load tiny_ring
select top cell
drc check
drc catchup
must_equal "ring at the least box has no drc error" [drc list count total] 0

# bridge and row numbers
refused "bridge of empty points" {spevra::bridge {} {} 5} \
    "spevra::bridge: argument a: '' is not a point x y*"
refused "bridge height garbled" {spevra::bridge {0 0} {1 1} high} \
    "spevra::bridge: argument y: 'high' is not a number*"
refused "row w NaN" {spevra::row {name nan_row gates {g} regions {s d} sides {top} w NaN}} \
    "spevra::row: argument w: 'NaN' is not a number*"
refused "row w Inf" {spevra::row {name inf_row gates {g} regions {s d} sides {top} w Inf}} \
    "spevra::row: argument w: 'Inf' is not a number*"

# a generator that fails after it has drawn leaves no cell either, and the
# cell loaded before stays loaded
spevra::new_cell outer_cell
spevra::generator planted {params} {
    spevra::row {name planted_row gates {g} regions {s d} sides {top}}
    spevra::new_cell planted_cell
    spevra::place planted_row 0 0
    spevra::fail planted "failed after drawing"
}
refused "failure after drawing" {spevra::planted {}} "spevra::planted: failed after drawing"
must_equal "loaded cell kept" [cellname list window] outer_cell
must_equal "geometry of the failed cell dropped" [info exists spevra::geometry(planted_row)] 0
