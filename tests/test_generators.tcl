source [file join $here .. gen spevra.tcl]

# arguments
must_fail "odd argument list" {spevra::pair {name odd_pair units}} "*key value pairs*"
must_fail "unknown argument" {spevra::pair {name colour_pair colour red}} "*unknown argument 'colour'*"
must_fail "unknown device" {spevra::pair {name nmosx_pair device nmosx tie vss}} "*unknown device 'nmosx'*"
must_pass "pmos device" {spevra::pair {name pmos_pair device pmos tie rail}}

# units
must_fail "units 0" {spevra::pair {name units0_pair units 0 tie vss}} "*units*'0'*"
must_pass "units 1" {spevra::pair {name units1_pair units 1 tie vss}}
must_fail "units 2.5" {spevra::pair {name units25_pair units 2.5 tie vss}} "*units*'2.5'*"
must_fail "units garbled" {spevra::pair {name unitsx_pair units two tie vss}} "*units*'two'*"
must_fail "odd units without pattern" {spevra::pair {name units3_pair units 3 tie vss}} "*units: 3 is odd*"
must_fail "pattern with three B" {spevra::pair {name abbab_pair units 2 pattern ABBAB tie vss}} "*pattern*3 units of B*"
must_fail "pattern with a C" {spevra::pair {name abca_pair units 2 pattern ABCA tie vss}} "*pattern*only A and B*"
must_fail "dummies -1" {spevra::pair {name dummies_pair dummies -1 tie vss}} "*dummies*'-1'*"
must_pass "dummies 0 need no tie" {spevra::pair {name nodummy_pair dummies 0}}
must_fail "dummies without tie" {spevra::pair {name notie_pair}} "*tie*"
must_fail "equal nets" {spevra::pair {name samenet_pair source x drain_a x tie vss}} "*must differ*"

# regions on one diffusion
must_equal "ABBA regions" [spevra::pair_regions ABBA s da db] {da s db s da}
must_equal "AABB regions" [spevra::pair_regions AABB s da db] {s da s db s}
must_equal "ABAB regions" [spevra::pair_regions ABAB s da db] {}
must_fail "ABAB refused" {spevra::pair {name abab_pair pattern ABAB tie vss}} "*can't share one diffusion*"

# grid, just off and just on
must_fail "reach off grid" {spevra::pair {name reach_off_pair tie vss reach 0.0025}} "*reach*off the 0.005 um grid*"
must_pass "reach on grid" {spevra::pair {name reach_on_pair tie vss reach 0.005}}
must_fail "reach garbled" {spevra::pair {name reach_bad_pair tie vss reach 1,5}} "*reach*not a number*"
must_fail "ring box off grid" {spevra::ring {name box_off_ring net vss box {0 0 10.0025 5}}} "*box*off the*grid*"
must_pass "ring box on grid" {spevra::ring {name box_on_ring net vss box {0 0 10.005 5}}}
must_fail "ring box of three" {spevra::ring {name box3_ring net vss box {0 0 10}}} "*box*not four numbers*"
must_fail "ring box empty" {spevra::ring {name box_empty_ring net vss box {0 0 0 5}}} "*box*empty*"

# ring limits
must_fail "ring width 0.495" {spevra::ring {name w495_ring net vss width 0.495 box {0 0 5 5}}} "*width: 0.495*"
must_pass "ring width 0.5" {spevra::ring {name w500_ring net vss width 0.5 box {0 0 5 5}}}
must_fail "well margin 0.615" {spevra::ring {name m615_ring kind nwell net rail well_margin 0.615 box {0 0 5 5}}} "*well_margin: 0.615*"
must_pass "well margin 0.62" {spevra::ring {name m620_ring kind nwell net rail well_margin 0.62 box {0 0 5 5}}}
must_fail "unknown ring kind" {spevra::ring {name kind_ring kind deep net vss box {0 0 5 5}}} "*unknown ring 'deep'*"
must_fail "ring without net" {spevra::ring {name nonet_ring box {0 0 5 5}}} "*net*"

# rows
must_fail "regions one short" {spevra::row {name short_row gates {g g} regions {s d} sides {top top}}} "*regions: 2 nets for 2 gates*"
must_fail "side garbled" {spevra::row {name side_row gates {g} regions {s d} sides {left}}} "*'left'*"
must_fail "four tracks" {spevra::row {name tracks4_row gates {g g g} regions {a b c d} sides {top top top}}} "*4 nets need more than the 3 tracks*"
must_pass "three tracks" {spevra::row {name tracks3_row gates {g g} regions {a b c} sides {top top}}}
must_fail "cell drawn twice" {spevra::row {name tracks3_row gates {g g} regions {a b c} sides {top top}}} "*exists already*"

# width and length
must_fail "w 0.495" {spevra::row {name w495_row gates {g} regions {s d} sides {top} w 0.495}} "*argument w: 0.495*"
must_pass "w 0.5" {spevra::row {name w500_row gates {g} regions {s s} sides {top} w 0.5}}
must_fail "two tracks on w 1.25" {spevra::row {name w125_row gates {g} regions {s d} sides {top} w 1.25}} "*2 nets need more than the 1 tracks*"
must_pass "two tracks on w 1.3" {spevra::row {name w130_row gates {g} regions {s d} sides {top} w 1.3}}
must_fail "nmos l 0.445" {spevra::row {name l445_row gates {g} regions {s d} sides {top} l 0.445}} "*argument l: 0.445*"
must_pass "nmos l 0.45" {spevra::row {name l450_row gates {g} regions {s d} sides {top} l 0.45}}
must_fail "pmos l 0.395" {spevra::row {name l395_row device pmos gates {g} regions {s d} sides {top} l 0.395}} "*argument l: 0.395*"
must_pass "pmos l 0.4" {spevra::row {name l400_row device pmos gates {g} regions {s d} sides {top} l 0.4}}
must_fail "l 10.005" {spevra::row {name l10005_row gates {g} regions {s d} sides {top} l 10.005}} "*argument l: 10.005*"

# stacks and breaks
must_pass "stack of three" {spevra::row {name stack3_row gates {g g g} regions {s "" "" d} sides {top top top}}}
must_equal "stack has two tracks" [lsort [dict keys [spevra::geometry stack3_row tracks]]] {d s}
must_fail "row ends on a stack region" {spevra::row {name stackend_row gates {g} regions {s ""} sides {top}}} "*must end on a contacted region*"
must_pass "break" {spevra::row {name break_row gates {g g} regions {s d/e s} sides {top top}}}
must_equal "break width" [spevra::geometry break_row width] 23.0
must_fail "break garbled" {spevra::row {name breakbad_row gates {g g} regions {s d/ s} sides {top top}}} "*'d/' is not a net*"

# geometry worked from the unit rules: six gates of 10 um, seven 0.5 um
# regions, and a break of 0.5 um and 1.0 um before each dummy
spevra::pair {name abba_pair units 2 tie vss}
must_equal "ABBA row width" [spevra::geometry abba_pair width] 66.5
must_equal "ABBA gates" [spevra::geometry abba_pair gates] {vss a b b a vss}
must_equal "ABBA regions with dummies" [spevra::geometry abba_pair regions] {vss vss/da s db s da/vss vss}
set unit [spevra::unit {name lone_unit}]
must_equal "unit width" [spevra::geometry $unit width] 11.0
must_equal "unit tracks" [lsort [dict keys [spevra::geometry $unit tracks]]] {d s}

# joined stacks, worked out from the joining rule: two stacks of depth 2 share their drain
# and turn round, and stacks with no net in common break the diffusion
must_equal "two stacks share a drain" \
    [spevra::join_stacks {{s d {g g} {top top}} {s d {g g} {top top}}} t 0] \
    {{g g g g} {s {} d {} s} {top top top top}}
must_equal "the first stack turns to share its source" \
    [spevra::join_stacks {{s d {g} {top}} {s e {g} {top}}} t 0] \
    {{g g} {d s e} {top top}}
must_equal "stacks with no net in common break" \
    [spevra::join_stacks {{s d {g} {top}} {t e {g} {top}}} t 0] \
    {{g g} {s d/t e} {top top}}
must_equal "dummies stand apart on the tie net" \
    [lindex [spevra::join_stacks {{s d {g} {top}}} t 1] 1] {t t/s d/t t}
must_equal "a dummy beside a tie region needs no break" \
    [lindex [spevra::join_stacks {{t d {g} {top}}} t 1] 1] {t t d/t t}
must_equal "span with one break" [spevra::row_span 2 {s d/s e}] 23.0

# stack
must_fail "stack refuses kit nokit" {spevra::stack {kit nokit name nokit_stack tie t}} "*kit*'nokit'*"
must_fail "series 0" {spevra::stack {name series0_stack series 0 tie t}} "*series*'0'*"
must_fail "fold past parallel" {spevra::stack {name fold3_stack parallel 2 fold 3 tie t}} "*fold: 3 rows for 2 strings*"
must_pass "fold equal to parallel" {spevra::stack {name fold2_stack series 2 parallel 2 fold 2 tie t}}
must_equal "folded stack has two rows" [llength [spevra::geometry fold2_stack rows]] 2
must_fail "stack source on drain" {spevra::stack {name same_stack source a drain a tie t}} "*must differ*"

# mirror
must_fail "mirror refuses kit nokit" {spevra::mirror {kit nokit name nokit_mirror}} "*kit*'nokit'*"
must_fail "weight 1.5" {spevra::mirror {name w15_mirror weights {1 1.5} drains {a b}}} "*weights*'1.5'*"
must_fail "drains one short" {spevra::mirror {name drains_mirror weights {1 2} drains {a}}} "*drains: 1 nets for 2 weights*"
must_fail "rows past stacks" {spevra::mirror {name rows_mirror weights {1} reference 1 rows 3 drains {a}}} "*rows: 3 rows for 2 stacks*"
must_pass "rows equal to stacks" {spevra::mirror {name rows2_mirror device pmos weights {1} reference 1 rows 2 drains {a} source vdd gate g reference_drain g}}
must_fail "extra garbled" {spevra::mirror {name extra_mirror weights {1} drains {a} extra {{a 1}}}} "*extra: 'a 1'*"
must_equal "interleave, heaviest dealt in turn" [spevra::interleave {{units 2} {units 1} {units 3}}] {0 1 2 0 2 2}
