Design review
=============

The design of spoilt_gm and its generator library follows *Spevra
architecture*. Before design work began, that plan was checked against the
requirements in *Design review of the plan*, and the design takes up all ten
of its findings without easing any limit. Each finding is covered by a test or
a run of this project, which is named below together with the part that
brings it.

The figures in the failing cases are those of *Design review of the plan*.
They come from pre-layout ngspice runs on the kit models with sizing chosen
for the review, not from this project. The figures in the Status column are
the project's own, from ``make`` (``signoff run signoff/spoilt_gm.toml``) on
the extracted whole block at the corners and temperatures of the
specification, unless another run is named. A part that is not built yet is
held on the pending list (signoff/pending) until it is built and its rows
pass.

Findings
--------

The Section column names the section of *Spevra architecture* that holds
each fix.

.. list-table::
   :header-rows: 1
   :widths: 3 24 10 24 10 17 12

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Section
     - Covered by
     - Status
   * - 1
     - At ff, 125 C and mid code, Gm moves by 3.6 % to 3.7 % over vdd from
       2.7 V to 3.6 V, against the 3 % limit. Each p+ drain of tune_dac on
       rrep lies in the n-well at vdd and leaks 16 pA to 29 pA (W = 2 um),
       and the leakage grows with vdd. Stacking the branches does not reduce
       it.
     - Blocks gm_line.
     - A single narrow PMOS cascode, shared by all branches, joins them and
       is the only p+ diffusion on rrep. The switches sit in each
       stack with no contact of their own (see the note below the table).
     - Tune mirror array
     - The gm_line row at ff, 125 C, and a line case at ff, 125 C in the hand
       analysis.
     - Built. gm_line is at most 0.39 % (ff, 125 C). The tune current of
       tune_dac alone moves by at most 0.38 % over vdd at 125 C (dac_line).
       The hand analysis gives 4.70 % with nine p+ drains on rrep and
       0.56 % with one.
   * - 2
     - d_cosim holds its outputs at 0 V in .op and .dc. A DC bench fed by it
       therefore runs at code 0 and gives about 5.9 nS instead of 51.8 nS at
       tt, 27 C.
     - Blocks gm_mid and every DC-type row.
     - Every bench that sets a code takes it from an XSPICE d_dff register
       whose bits have their ic from .param code, transient benches
       included. No bench uses d_cosim. Its include (bench/code_cosim.spice)
       is run only by the code-pin test, which checks its pin levels in a
       transient as it checks those of the register at DC.
     - Code logic
     - tests/test_code_pins.sh (pin levels for codes 0, 1, 5, 8, 10 and 15
       through the register), and the gm_mid row on the whole block.
     - Built. gm_mid is 52.2 nS at tt, 27 C, with the code from the d_dff
       register.
   * - 3
     - signoff simulates the extracted flat netlist and drops the deck's copy
       of the cell. A deck therefore cannot cut the net between the amplifier and
       the pass gate to insert the probe, and phase_margin is never measured.
     - phase_margin is never measured.
     - loop is a ``command`` bench. It copies $SIGNOFF_NETLIST, moves the
       gate of the pass device onto a new net and places the probe between
       the two nets. It fails when it finds no pass device or more than one.
       spoilt_gm keeps parasitics "c" so that the gate net stays one node.
     - Benches
     - The loop bench figures after extraction, and tests of the net split
       on a netlist with no pass device and on one with two.
     - Built (bench/loop.py, tests/test_loop_bench.py). The phase margin is
       58.2 to 64.8 degrees over codes 0, 8 and 15.
   * - 4
     - With Itune = Iu (1 + code) the nominal span is 16:1. The core's Gm is
       sublinear at code 15, and leakage at 125 C raises Gm at code 0, so the
       ratio falls to 11.1 to 13.8 against the 15:1 row.
     - Degrades tune_ratio.
     - The always-on branch is half a unit (a stack twice as deep), so
       Itune = Iu (0.5 + code) and the nominal span is 31:1. The shared
       cascode of finding 1 removes the leakage that lifts code 0.
     - Tune mirror array
     - The tune_ratio row at every corner and temperature.
     - Built. tune_ratio is at least 16.7 (ff, 125 C).
   * - 5
     - With the amplifier's tail fixed by iref, the phase margin is 29 to 37
       degrees at code 0 against about 70 degrees at code 8, because the
       rail pole follows 2 Itune while the amplifier does not.
     - Degrades phase_margin, and the rail can ring at low codes without
       being seen.
     - The amplifier's tail is an NMOS tap of Itune with its gate on vcm,
       carrying about Itune/2, so the amplifier follows the rail pole. The
       phase_margin and startup rows run at codes 0, 8 and 15.
     - Regulator
     - The phase_margin and startup rows at codes 0, 8 and 15.
     - Built. The tail carries about 0.7 Itune (doc/current_budget.md).
       The phase margin stays within 58.2 to 64.8 degrees at codes 0, 8 and
       15, and startup settles in at most 2.8 ms.
   * - 6
     - Magic exits with status 0 after an error in a sourced script (a
       generator given the kit nokit, for example). make carries on and the
       old GDS stays, so a fault patch that breaks a recipe is judged on the
       clean layout and reported as not caught.
     - Blocks sign-off of faults.
     - Every recipe is sourced through one wrapper that exits 1 on an
       error, and each make rule deletes its outputs before it runs.
     - Build and CI
     - tests/test_recipe_error.sh, run by ``make test``. A recipe with a bad
       argument must make make fail and leave no GDS.
     - Built.
   * - 7
     - If the ring and matched-group declarations live in the recipes, the
       guard_ring_dropped patch removes a ring together with its
       declaration, and the geometry check passes.
     - Blocks sign-off of faults.
     - The expected rings and matched groups of each cell are listed in
       check/expected/, outside the recipes. A listed ring or group that is
       missing fails the check, and so does a MOS diffusion outside a ring
       of its kind.
     - Own checks
     - The guard_ring_dropped and pair_off_centroid faults, and the unit
       tests of check/geometry.py.
     - Built. Both faults fail the check on every run of the faults.
   * - 8
     - Two of 45 pre-layout startup runs (tt and sf, -40 C, code 15) stopped
       on "Timestep too small" at the reference gate. A run that stops voids
       a binding row.
     - Minor.
     - The startup bench sets method=gear and reltol=1e-4 in its own
       .options line.
     - Benches
     - The startup row at codes 0, 8 and 15.
     - Built. Every whole-block bench takes its solver options from
       bench/options.spice (method=gear, reltol 1e-6, each option with its
       reason); the startup bench alone sets reltol 1e-4 and itl4 100 on
       top of them, and all 45 startup runs finish. The cm2f bench moved
       to reltol 1e-6 with its figure unchanged (2.74784 % against
       2.74785 % at ss, -40 C). The cell benches core_dc and dac_tune solve
       dc sweeps and operating points and keep their own options, each
       with its reason in the deck.
   * - 9
     - Minimum-size hv inverters for the code leak 0.2 nA to 0.3 nA each at
       ff, 125 C, 3.6 V, about 0.9 nA for the four, and the current budget
       did not carry it. The supply_current row still passed with about
       2.7 nA to spare.
     - Minor.
     - The code inverters are drawn from long units, and the current budget
       carries a leakage line.
     - Tune mirror array, Operating point and current budget
     - The supply_current row at ff, 125 C.
     - Built. Inverters are drawn from W = 2 um, L = 10 um units. The
       inverters draw 0.14 nA at ff, 125 C, 3.6 V (budget bench), and
       supply_current is at most 10.2 nA against 15 nA.
   * - 10
     - The library's mirror_ratio row (1 %) fails with single units (1.1 %
       to 1.9 %). Two-unit stacks pass it by only 0.03 % at ff, -40 C.
     - Minor.
     - The library's mirror example uses a stack depth of 3.
     - The generator library
     - The mirror_ratio row of the library sign-off.
     - Built. The mirror example mirror_11248 (hv NMOS, 1:1:2:4:8, depth 3)
       meets mirror_ratio at every corner and temperature of
       ``signoff run signoff/library.toml``; its worst figure is 0.985 % at
       ss, 125 C, against 1 %.

Second review
-------------

*Cases from a second review of the plan* came from reading the plan and the
specification, without simulation. Its first case holds for the plan and is
taken into the design as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 12 26 16 16

   * - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - Status
   * - The startup row can run at code 8 three times instead of at codes 0,
       8 and 15. The d_cosim register resets to mid code and nothing passes
       .param code to it, so the rows at codes 0, 8 and 15 would all measure
       code 8. Code 0 is the slow case, estimated at about 55 ms at -40 C
       against the 50 ms limit.
     - A block that misses startup at code 0 would pass the row.
     - The startup bench takes the code from the d_dff register set from
       .param code. It fails unless the four code pin voltages match that
       parameter at the end of the run.
     - The startup row at codes 0, 8 and 15, with its check of the code pin
       voltages.
     - Built. The startup bench sets no code of its own and checks the
       four code pins at the end of each run. Code 0 settles in 2.1 ms to
       2.8 ms.

Notes on the design
-------------------

The plan places the switches of tune_dac near vdd, in series at the source
end of each unit. Drawn that way, a branch that is switched off leaves its
inner node floating below vdd, and the junction of that node leaks into the
branch and on into cas, which lifts the tune current at code 0. At the cas
end, a switched-off branch holds its inner node near vdd, so the switches
are placed there. No layout with the switches at the source end is kept,
so no figure for that form is given. Since the findings after the first
sign-off, each branch joins its units on one inner net and has one switch
of two units in series at the cas end (case D below). The cascode remains
the only p+ diffusion on rrep, which is the point of finding 1.

The plan's budget carries about Itune/2 in the amplifier. One unit with its
gate on vcm carries about 0.7 Itune, because the replica's tail works in the
triode region and the amplifier's tail does not. The block still meets
supply_current with 4.8 nA to spare at ff, 125 C, 3.6 V.

Findings after the first sign-off
---------------------------------

The first sign-off held the flatness, temperature, line and offset rows at
mid code only. The rows over the tune range (codes 0 and 15), the spread of
Gm over mismatch and the common-mode bench brought the cases below. The
figures marked before come from ``make`` on the layout of the first
sign-off. Those marked after come from ``make`` (``signoff run
signoff/spoilt_gm.toml``, SIGNOFF PASS) on the present layout, one column of
14691 um2, or from the command named.

.. list-table::
   :header-rows: 1
   :widths: 4 28 32 36

   * - Case
     - Failing case
     - Fix
     - Figures
   * - A
     - gm_flat_pct was the largest excursion of a point derivative on the
       0.3 mV grid of the ramp, so one solver step set it. Code 0 gave
       8.25 % at ss, -40 C and 8.67 % at fs, 27 C, both from single points
       (the 8.67 % at vd = 75.6 mV against a smooth 5.2 % around it).
     - The dc bench takes Gm as the slope of the output current over a 9 mV
       window of vd (30 grid steps). At this width the narrowest peak of
       the hand analysis (r = 5, -40 C) moves by less than 0.03 points
       (0.02 points from the law's 4.10 % at 10 mV). A second run, with vd
       held at 73 mV and at 77 mV for 200 ms each, takes Gm at 75 mV again;
       stretch row gm_shape_points prints the difference.
     - Before: code 0 flatness 5.07 % to 8.67 %. After: gm_flatness_codes
       at most 5.23 % (sf, code 0, 27 C); gm_flatness at most 3.26 %.
       Tolerance: reltol 1e-6 against 1e-7 moved code-0 flatness by
       0.002 points at tt, 27 C (5.136 % against 5.134 %) and by 0.001
       points at ss, -40 C (the dc deck of the build with only the option
       changed). Held points against the window at 75 mV: -0.081 points at
       code 0 and -0.013 points at code 8 (gm_shape_points, tt, 27 C).
   * - B
     - Flatness is worse at code 0 than at mid code (5 % against 2 % to
       3 %).
     - None needed: the cause is the inversion level of the pair and tail
       units (*Spoilt current source*, section Cause of the low-code
       flatness loss). At code 0 the units are deep in weak inversion and
       the tail acts as r = 5.1; at higher codes the effective r falls
       toward 4. Drain-induced barrier lowering, rail droop and leakage into
       rrep are each shown there to be far smaller.
     - Code 0, tt, 27 C: the analysis with the inversion level gives
       5.03 % and r = 5.12, the extracted core 5.06 % and r = 5.13. Every
       flatness row is met with at least 2.8 points to spare.
   * - C
     - The end dummies of gm_core's pairs had their drains on outn, so
       their junctions put a systematic offset into the block at 125 C.
     - Every dummy of every generator stands on an island of its own with
       each region on its tie net (spevra::dummy_regions), so no dummy
       carries current into a signal node. The cascode of tune_dac keeps
       one dummy, on vdd.
     - Systematic offset at code 0, 125 C: before 0.84 mV to 1.15 mV, after
       0.022 mV to 0.025 mV (offset_mv of the dc bench at code 0, 125 C,
       every corner; 0.001 mV to 0.002 mV before the block was packed into
       one column). offset_sigma 1.06 mV, offset_sigma_codes 1.07 mV.
   * - D
     - At code 0 and 125 C the tune current did not follow the PTAT
       reference, so Gm drifted by 32.9 % to 63.3 % (gm_temperature_codes)
       and spanned up to 5.25 % over vdd (gm_line_codes, ff).
     - The leaks were found with analysis/tune_leakage.py on the extracted
       tune_dac: fifteen off switch units below threshold, and p+ regions
       on cas and rrep, among them two dummies of the cascode row whose
       gates on vdd sat over a region on rrep and on cas. Each branch now
       joins its units on one net and has one switch of two units in
       series, in two switch rows whose pairs share one cas region; the
       half-unit branch goes straight to cas; no dummy region lies on cas
       or rrep.
     - Itune at code 0, ff, 125 C, rrep at 0.7 V, against 155.9 pA from the
       reference: before 266.5 pA and 278.2 pA at 2.7 V and 3.6 V (+71 %,
       +79 %; 42.9 pA through the switch gates), after 177.6 pA and
       180.6 pA (+14 %, +16 %; 6.7 pA). At 3.3 V before: tt +58 %, ss
       +50 %, sf +65 %, fs +54 %. dac_itune_low at 125 C: before 0.229 nA
       to 0.273 nA, after at most 0.179 nA (PTAT value 0.157 nA). After:
       gm_temperature_codes at most 7.75 %, gm_line_codes at most 2.02 %,
       tune_ratio at least 25.4 (was 16.7), tune_dac 79.2 um by 73.5 um
       (was 97.2 um by 74.9 um).
   * - E
     - Gm over the 40 mismatch samples spanned 48.4 nS to 58.9 nS, set by
       the offset of gm_amp, whose input and load devices were single
       units.
     - gm_amp's input pair and mirror load are common-centroid pairs of two
       units a device from the pair generator.
     - After: 48.8 nS to 58.8 nS, sigma 2.01 nS (3.8 %, was 4.1 %) at mid
       code; 3.6 % at code 15, 4.0 % at code 0. With the block in one
       column the extracted netlist lists its devices in another order, so
       each sample draws other mismatch values: on the layout before that,
       the same design gave 47.7 nS to 56.2 nS and 3.7 %. phase_margin is
       at least 50.7 deg (ff, code 8, 125 C; was 58.2 deg, and 47.8 deg
       before the block was packed), above its 45 deg; startup at most
       3.10 ms; supply_current at most 9.88 nA.
   * - F
     - The input common mode of a filter is not always vcm.
     - The cm bench moves the input common mode 30 mV above and below vcm,
       outputs at vcm. The tail gates stay on vcm while the pair gates
       move, so the N half gains current and the P half loses it.
     - gm_common_mode 9.9 % to 21.7 %, cm_transconductance -67.4 nS to
       -73.7 nS. Worked from the law, each half's current moves by
       IT0 r/((r + 2) n UT), 79.5 nS for the N half and 69.5 nS for the P
       half at 4 nA, tt, 27 C, so (i(outp) + i(outn))/2 moves by
       -74.5 nS per volt; the bench gives -73.1 nS there (2 % apart).

Case D in figures: Itune at code 0 and 125 C from the dac_tune bench
(tune_dac alone, iref from the PTAT model), against the reference's PTAT
value of half a unit, 0.1559 nA. The first column is the first sign-off (its
closing figures), the second the layout with only the cascode's dummies
moved, the third the present one, each from ``make``.

.. list-table::
   :header-rows: 1

   * - Corner
     - First sign-off (nA)
     - Cascode dummies moved (nA)
     - Present (nA)
     - Present against PTAT
   * - tt
     - 0.244
     - 0.2256
     - 0.1743
     - +11.8 %
   * - ss
     -
     - 0.2135
     - 0.1707
     - +9.5 %
   * - ff
     - 0.273
     - 0.2494
     - 0.1795
     - +15.1 %
   * - sf
     -
     - 0.2349
     - 0.1760
     - +12.9 %
   * - fs
     -
     - 0.2192
     - 0.1730
     - +11.0 %

The first sign-off's closing figures give 0.229 nA to 0.273 nA over the
corners and name only tt and ff.

For the filter tile, case F means that the block does not hold its own
input common mode. The tile must keep each integrator's input common mode
within the range over which gm_mid and gm_flatness hold, through the
common-mode feedback of its mirrors as in Section III of "Low-Power MOS
Integrated Filter with Transconductors with Spoilt Current Sources". The dc
bench with cm_offset at tt, 27 C (``signoff sim signoff/spoilt_gm.toml dc
--corner tt --at cm_offset=OFFSET --samples 0``) gives the range below.

.. list-table::
   :header-rows: 1

   * - Input common mode against vcm (mV)
     - -50
     - -40
     - -30
     - -20
     - -10
     - 0
     - +10
     - +15
     - +20
     - +30
   * - Gm at balance (nS)
     - 56.2
     - 54.0
     - 52.4
     - 51.4
     - 51.3
     - 52.2
     - 54.0
     - 55.3
     - 56.7
     - 60.1
   * - Flatness (%)
     - 19.3
     - 11.7
     - 4.8
     - 0.9
     - 2.9
     - 2.3
     - 2.7
     - 5.9
     - 9.6
     - 18.1

gm_mid and gm_flatness hold from -30 mV to +15 mV about vcm, and flatness
limits the range at both ends. The pair gates move while the tail gates stay
on vcm, so each half's tail works as if r were scaled by exp(-dV/(n UT)) for
the N half and by exp(dV/(n UT)) for the P half: 30 mV takes the N half to
r = 2.2 and the P half to r = 10.4, far from the r = 5 that flattens each.
The paper's own analysis keeps the tail gate at the mean of the input gates,
which the filter's common-mode feedback provides.

Rail against a supply step
--------------------------

The line_step row steps vdd from 2.7 V to 3.6 V in 10 us at mid code, with
1 pF from the iref pin to vss. With the tune array as first signed off
(commit b21c3e7; the figures of this section up to Drawn attempts are of
that array), the rail then rose by 694.7 mV at tt,
702.1 mV at ss, 688.0 mV at ff, 696.4 mV at sf and 693.2 mV at fs, all at
27 C (``signoff sim signoff/spoilt_gm.toml line --corner CORNER --samples 0``),
about seven times the limit.

The iref pin sits one reference Vsg and one cascode-bias Vsg below vdd, so it
must rise by 0.9 V with vdd. Its 1 pF to vss takes that charge through the
cascode-bias stack, whose source is gref, and so through the reference unit.
The reference unit can only carry the extra current if gref falls against
vdd, and the mirror units, whose gates are on gref, copy the rise of current
into rrep and so into the rail. A study deck of the step alone on the
extracted block (the step part of the line bench, tt, 27 C, not kept) shows
vdd - v(gref) rising from 0.495 V to 0.734 V within 11 us of the step, while
the pin lags vdd by 0.62 V at the end of the step and catches up after about
0.3 ms.

Estimate from the capacitances and currents
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To follow the step, the pin needs 1 pF x 0.9 V / 10 us = 90 nA, which is 383
times the 0.235 nA of the PTAT source at 27 C, so the reference current would
rise by a factor of about 384. The rail of the line bench at tt, 27 C is 0.79986 V,
1.0145 V and 1.0621 V at codes 0, 8 and 15 (0.5, 8.5 and 15.5 units), which is
76.4 mV for each factor of e in Itune. The rail follows the replica's PMOS and
NMOS in series, so one weak-inversion Vsg moves by half of that, 38.2 mV for
each factor of e.

.. list-table::
   :header-rows: 1

   * - Figure
     - Estimate
     - Study deck or bench
   * - Rise of vdd - v(gref)
     - 38.2 mV x ln 384 = 227 mV
     - 239 mV (study deck)
   * - Rail excursion
     - 76.4 mV x ln 384 = 455 mV
     - 694.66 mV (line bench)

The estimate of the rail leaves out the rail's own response to the step,
which the study deck puts at about 80 mV with the pin and the unit gates made
to follow vdd, and the overshoot of the rail loop.

Variants tried in the study deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each variant below is an edit of the extracted netlist of spoilt_gm, run with
the step alone. Ideal resistors and capacitors stand for devices not drawn.
None of them is in the layout.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Variant
     - Corner
     - Rail excursion (mV)
   * - As built
     - tt
     - 694
   * - The pin's 1 pF to vdd in place of vss
     - tt
     - 142
   * - Unit gates on their own node, 100 Mohm from gref and 5 pF to vdd
     - tt
     - 100
   * - As above, and the cascode gate on its own node, 1 Gohm from iref and
       1 pF to vdd, with 2 pF from cas to vdd
     - tt
     - 87
   * - As above, with the rail's ring area taken off the pass dummy (see
       below)
     - tt, ss, ff, sf
     - 65, 60, 70, 66
   * - Unit-gate filter alone, with the rail's ring area taken off
     - tt
     - 81
   * - 5 pF from gref to vdd, no resistor
     - tt
     - 281
   * - 20 pF from gref to vdd, no resistor
     - tt
     - rail not settled at the step
   * - Unit-gate filter drawn as two series units with their gate on iref,
       5 pF to vdd
     - tt
     - 243
   * - The same filter units with their gate on a node held by 1 pF to vdd
       and fed by a diode-connected unit from iref
     - tt
     - not started (rail at 0.11 V at the step)

The unit-gate filter is what wins the row, and it needs about 100 Mohm that
holds during the step. An hv unit gives that resistance in weak inversion
only with its gate about 0.75 V below gref, which is the level of iref. The
iref node itself lags the step, so a filter unit with its gate there opens
exactly while gref is disturbed. A diode-connected unit that sets a held
gate node leaves that node at an offset set by junction leakage, and in the
study deck the unit gates were still only 0.2 V below vdd when the step came. The cascode gate meets the same
problem. No drawn form of the filter has been found yet, so line_step stays
on the pending list.

What the cascode filter and the 2 pF on cas remove is a second, smaller
dip. The on switches of the branches have their gates at 0 V, so cas and the
branch nodes carry about 0.1 pF to a node that does not follow vdd. They lag
the step by up to 0.4 V, and the tune current that charges them afterwards is
missing from rrep for about 50 us.

The extraction of spoilt_gm gives the source of the pass device's dummy
(MD1), whose body is vdd, an area of 199 um2 with 812 um of edge on rail. That
is the shape of a ring, not of the dummy's own diffusion, so the netlist
carries a large junction from rail to vdd. In the extraction of gm_core alone
the same kind of area sits on a dummy whose body is rail, where it does no
harm. Once the tune array follows the step, that junction alone adds
about 20 mV to 35 mV to the excursion in the study deck.

Drawn attempts
~~~~~~~~~~~~~~

Four drawn forms of a remedy were built, each clean in DRC, LVS and
extraction (``signoff run signoff/spoilt_gm.toml --only drc,lvs,pex``). The
first three are kept as commits on the branch line-step and are not the tune
array of main: the third holds line_step but breaks a binding row and two
command benches, as below. The fourth, under The tune array with narrow
switches below, is the tune array of main.

The study decks behind the figures are the step part of the line bench on a
copy of the extracted netlist, one thread, tt and 27 C unless a corner is
named; they were run in a scratch folder and are not kept.

1. The pin's device (commit 504c4fe). An NMOS from vbc, the old cascode-bias
   node, to the iref pin, with its gate on rrep, puts the pin one NMOS gate
   voltage below rrep, referred to vss, so a vdd step no longer draws the
   pin's charge through the reference. Each branch got its own cascode on
   vbc with its switch below it on rrep, so that no on switch has a channel
   that must follow vdd with its gate at vss, and the reference's series
   device moved its gate from vss to vbc for the same reason. In the study
   deck the step fell from 695.9 mV to 43.4 mV with these three edits made to
   the old netlist (42.9 mV to 43.8 mV at the other corners). Gated on vcm
   in place of rrep, the pin sat at 47 mV, too low for any sink. The signoff
   run of the drawn cell gave line_step 61.3 mV to 64.5 mV at the five
   corners, but two faults showed. First, rrep follows the tune current and
   the pin follows rrep, so the pin's 1 pF draws its charge through the
   reference whenever rrep moves, a loop of gain about 2 C_pin / C_gref. At
   code 15, -40 C the block rang for about 10 ms after start-up, and the line
   bench's Gm spread over the supply read 39 % to 655 %. Second, with a sink
   that stops at vss the block does not start: a study deck with such a sink
   held the rail at 0.224 V and the pin at 0.7 mV through the 20 ms before
   its step, since with rrep
   at vss the pin's device carries nothing.
2. Start-up and gref capacitor (commit b25dae2). An NMOS from vbc to vss
   with its gate on a node start, which a PMOS capacitor lifts with vdd at
   power-up and an NMOS with its gate on rrep holds at vss once the block
   runs; neither draws a static current. A 2 pF cap_cmim from gref to vdd
   over the array (the cmim generator now takes a metal4 bus, so that metal3
   stays free for the array's lines) brings the loop of item 1 under unity
   gain. On the branch bench/ptat.spice stops at vss as an NMOS output in
   weak inversion does; run on main's block, that model made the startup
   bench stop on a time step too small at the pin (ss, code 15, -40 C), so
   main keeps the ideal source. In the study deck the step was 58.4 mV to 59.7 mV at the
   five corners, and the block settled by 3 ms at ss, -40 C, code 15. The
   signoff run's line bench then gave a Gm spread over the supply of up to
   16.0 % (ff) at code 0, 125 C (gm_line_codes, limit 3 %). In study decks at ff,
   125 C, code 0 the rail rose by 2.1 mV from vdd = 2.7 V to 3.6 V on the old
   netlist, by 2.8 mV with the pin's device alone, and by 16.4 mV with the
   branch cascodes and the switches moved onto rrep alone. Lifting the
   switches' gates 0.3 V above vdd did not remove it, so it is not the
   channel leakage of an off switch; it grows with vdd - rrep across the off
   switches' drains, which points at the gate-drain overlap. It was not
   separated further.
3. Switches back on the vdd side (commit 66e4aca). The branches returned to
   two switches in series into one shared cascode, now with its gate on vbc,
   and the switches were drawn 3 um long in place of 10 um, so their channels
   take a third of the charge in a step (1.6 um left no room for the lines
   of n2 and n3). The signoff run of that commit (spec stage; its faults
   stage was stopped) gave line_step 29.8 mV (ss) to 34.1 mV (ff), with
   31.1 mV at tt, gm_line_codes 2.29 %, startup at most 3.04 ms, and the iref
   pin between 0.128 V and 0.613 V over the corners, temperatures and codes.
   It missed gm_temperature_codes with 17.5 % at ff, code 0, 125 C (limit
   12 %; 7.75 % on main): Itune at code 0 rose to 0.200 nA from 0.179 nA.
   Part of that is the start-up NMOS, which leaks 9.4 pA from vbc to vss at
   ff, 125 C in an operating point of tune_dac alone and so raises the
   reference current by 3 %; moving its source from vss onto rrep cut that to
   0.05 pA in the same deck. The rest is the shorter switches. The loop and
   budget benches also lost their operating point: the block now has more
   than one DC solution, and the loop bench at tt, -40 C, code 0 landed on
   one with the rail at 0.98 V and rrep at 1.43 V, so phase_margin and the
   budget rows were not measured.

The tune array with narrow switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fourth form keeps what the third kept (the pin's device, the start-up
NMOS from vbc to vss, the 2 pF cap_cmim from gref to vdd, two switches in
series into one shared cascode on vbc) and draws the switches 1.3 um wide and
5 um long, one row for each branch, two rows side by side. An on switch's
channel, with its gate at vss, must rise with vdd, and the charge that takes
grows with W L; an off switch's leakage grows with W / L. Their product goes
as W squared, so a narrow switch helps both, and 1.3 um is the least width
that holds a row's two tracks (three tracks, as in the rows of two branches
before, need 1.9 um).

Study decks on the extraction of commit 66e4aca, with the switches' W and L
edited in the netlist and the start-up NMOS's source moved onto rrep, gave the
step at tt, 27 C, mid code and the rail at ff, 125 C, code 0, vdd = 3.3 V
(0.3423 V on the tune array as first signed off):

.. list-table::
   :header-rows: 1

   * - Switch W x L (um)
     - Step (mV)
     - Rail at ff, 125 C, code 0 (V)
   * - 2 x 3 (commit 66e4aca)
     - 31.0
     - 0.3514
   * - 2 x 5
     - 58.5
     - 0.3462
   * - 2 x 10
     - 106.9
     - 0.3425
   * - 0.5 x 3
     - 36.4
     - 0.3383
   * - 0.5 x 5
     - 33.6
     - 0.3364
   * - 1.3 x 4
     - 31.2
     - 0.3431
   * - 1.3 x 5
     - 35.6
     - 0.3417
   * - 1.3 x 6
     - 44.8
     - 0.3408

Two other forms were tried and dropped. Switches on the source side of the
units (each branch's units on their own source net, fed from vdd through the
switches, all drains on cas) took the step to 42.3 mV, but put every unit's
drain on cas, reverse-biased against the well: the junction leakage at the
gate edge, which the drawn areas do not set, lifted the rail at ff, 125 C,
code 0 to 0.3713 V. A start-up of two NMOS in series from vbc to vss left
their middle node to float; the power-up pulled it about 0.1 V below vss
through their gates, so that both conducted and fed the reference long after
10 ms. The drawn start-up is one NMOS from vbc to vss; with its source on rrep
it leaked least (rail 0.3418 V in the study deck against 0.3446 V), but it
then joins the reference's nets to the replica's, and the budget bench can no
longer tell the two branches apart.

The loop and budget benches needed an operating point that is the block's
own after power-up. From nothing, ngspice's solver landed on other states:
at tt, -40 C, code 0 one with the rail at 0.78 V and the replica at 1.41 V,
and at ff, -40 C, code 15 one that draws 2.3 uA from vdd. ngspice's
transient operating point (optran) stopped on a time step too small at some
corners. The benches now first ramp vdd from 0 V in 1 ms, as the dc bench
does, and write every node's voltage at 10 ms as a .nodeset; the operating
point is then solved from there with 1000 iterations and no gmin or source
stepping, so that it is the power-up's state or none. The devices' inner
nodes take no .nodeset, and with the default 100 iterations the solver fell
back on gmin stepping and left the power-up's state. A test case of two
inverters back to back, whose operating point from nothing is the balance
point, shows the power-up's state taken instead.

Signoff run of this form: ``signoff run signoff/spoilt_gm.toml`` in a clone at
the commit that drew it (spec stage, 1192 s on 8 cores) passed every binding
row and met line_step with 36.2 mV at tt, 33.4 mV at ss, 39.5 mV at ff,
37.1 mV at sf and 35.3 mV at fs, at 27 C and mid code (32.0 mV to 41.1 mV at
-40 C and 125 C). Beside it: gm_temperature_codes 7.35 % (7.75 % on the
array as first signed off), gm_temperature 7.64 %, gm_line_codes 2.60 %,
supply_current at most 10.20 nA, startup at most 3.04 ms, phase_margin at
least 53.1 deg over all 45 points, and the iref pin between 0.121 V and
0.613 V. The supply current at ff, 125 C rose from 9.88 nA to 10.20 nA: the
start-up NMOS leaks out of the reference stack when hot, and the reference
and with it the tune current rise by 3.2 % (*Current budget*, section
Results).

Estimate of the remaining step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the study deck of this form at tt, 27 C, mid code (36.2 mV, the step part
of the line bench on the extracted netlist), the rail first rises by 30.8 mV
during the ramp and then falls to 34.7 mV below its level, following rrep,
which falls by 43.6 mV about 10 us after the ramp. The fall comes from the
two on switches of branch 3: their channels, 2 x 1.3 um x 5 um at 5.19 fF
per um2 (the kit model's oxide capacitance), take 67 fF x 0.9 V = 61 fC, and
while they charge the shared cascode gets little of the 2.0 nA of the units,
so rrep loses its feed while the replica goes on drawing from it. An AC
run at the loop bench's operating point puts rrep's capacitance at 0.38 pF
(its impedance at 100 kHz and 1 MHz). Were the whole 61 fC taken from the
units' 2.0 nA, rrep would go unfed for 30 us; with the replica's current
falling by a factor of e for each 76.4 mV that rrep falls, rrep would drop by
76.4 mV x ln(1 + 2.0 nA x 30 us / (0.38 pF x 76.4 mV)) = 86 mV. The study
deck's 43.6 mV is half of that: part of the charge comes from the cas node's
own capacitance to vdd as it lags, and the estimate takes none of it. The
rise during the ramp is the regulator's: the pass device's gate, held by
0.3 pF of cap_cmim and about 19 fF of wiring to vdd and by about 23 fF to
nodes that do not follow vdd, lags vdd by 25.9 mV at the end of the ramp in
the study deck, so the pass device passes more than the core draws.

At code 15 all four branches' switches are on, and the line bench's step
there is larger: 100.8 mV to 145.0 mV over the corners and temperatures, against 48.6 mV
to 57.4 mV at code 0. It is not part of the line_step row, which is
taken at mid code, and is written here so that the level above knows it.

Estimate of the step with the pin referred to vss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the pin's device in place (the extraction of commit b25dae2), the study
deck shows gref still within 6 mV of its distance below vdd, while rrep rises
by 66.6 mV over the 10 us ramp and the rail by 59.1 mV. The extracted wiring
couples rrep to nodes that follow vdd by about 38 fF (9.5 fF to vdd, 8.7 fF
and 8.8 fF to b0 and b2, 4.7 fF to vbc, 2.0 fF to cas and 4.3 fF to the
rest), which carries 38 fF x 0.9 V / 10 us = 3.4 nA into rrep during the
ramp, beside the 2.0 nA of the tune current at mid code. Were rrep to follow
at once, at 76.4 mV per factor of e in its current, it would rise by
76.4 mV x ln(1 + 3.4 / 2.0) = 76 mV. The study deck's 66.6 mV is below that,
as it must be, since rrep's own capacitance to vss takes part of the current.

Review of the signed-off block
------------------------------

*Design review of the plan*, section Second review of spoilt_gm, ran four
cases on the block as signed off with its fourth tune array (cases 21 to
24). Cases 21 and 22 are taken up below. Cases 23 and 24, the supply steps
down and at the end codes and the supply ripple, are not built yet; their
rows and the ripple bench stand on the pending list.

The figures marked before are those of the layout of commit 37b8e67 (the
block of the section Rail against a supply step, with the lock of the second
review copied), from ``signoff sim signoff/spoilt_gm.toml BENCH`` with the
benches built here. Those marked after come from ``make`` (``signoff run
signoff/spoilt_gm.toml``) on the present layout, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 24 26 22 24

   * - Case
     - Cause found
     - Fix
     - Covered by
     - Figures
   * - 21
     - gm_replica's n-well, ring and PMOS bodies sat on rrep, so the well's
       junction to the substrate (986 um2, 152 um of edge) drew its leakage
       out of the tune current. At 125 C that junction leaks 1.15 nA at
       about 1 V, more than the 0.18 nA of the tune current at code 0 and
       half of it at mid code.
     - The replica's n-well, ring and PMOS bodies go to rail, which the
       pass device feeds and the loop holds within millivolts of rrep. The
       tail sources stay on rrep. The wells bench adds the junction of
       every n-well of the extracted block.
     - gm_temperature_wells at codes 0, 8 and 15, 125 C, every corner; the
       stretch row wells_leakage prints the leakage.
     - Before: 99.98 % at sf, code 0 (Gm 0.7 pS against 3.15 nS at 27 C), 45.9 % to 49.0 % at code 8 and 26.9 % to 29.6 % at code 15; 1.15 nA leaked from rrep at codes 8 and 15. After: gm_temperature_wells at most 9.10 % (ff, code 0), 4.18 % to 9.10 % over the 15 points; gm_temperature_codes at most 9.80 % (was 7.35 %); wells_leakage 7.26 nA.
   * - 22
     - Three causes, separated in a study deck on the schematic netlists
       (tt, 27 C, not kept): the switches' channel and gate charge, dumped
       into cas and rrep as a branch turned on, with the switch gates
       swinging from vss to vdd; the iref pin's device, whose gate was on
       rrep, so that the pin (1 pF) followed each step of rrep and the
       reference carried the charge; and the slow rail loop at the lowest
       codes, where the amplifier's tail, biased from vcm, falls with the
       tune current.
     - Each branch is steered between cas and a dump held near cas's level
       by a second cascode to vss; the switch gates swing between vdd and
       vsw, a low level two gate voltages below vdd; the pin's device has
       its gate on ngate, from a mirror unit into two NMOS diodes; gm_amp
       has a tail floor of two units on nbias and gm_regulator a 0.9 pF
       capacitor in place of 0.3 pF; about 130 fF from rrep to vss holds
       rrep back when the whole array is steered onto it at once.
     - code_settle and code_overshoot at -40 C, 27 C and 125 C, every
       corner.
     - Before: settling 4.12 ms to 5.61 ms and overshoot 8.46 to 18.6, both worst at ff, -40 C. After: code_settle at most 1.90 ms (ss, 125 C), code_overshoot at most 1.41 (ff, 27 C); line_step_codes at most 38.5 mV (was up to 145 mV at code 15); phase_margin at least 68.2 deg. code_overshoot is taken without the n-well junctions: with them added as the wells bench adds them, the change from 0 to 15 peaks at 1.60 at tt, 27 C (1.34 without), over the limit of 1.5.
   * - wells
     - The n-wells' junctions leak 7.26 nA at 125 C.
     - None: out of reach of the structure after three recorded attempts each.
     - supply_current_wells, phase_margin_wells.
     - 21.03 nA at ff, 125 C, against 15 nA; 28.8 deg at ff, code 0, 125 C.

n-well junctions
~~~~~~~~~~~~~~~~

Extraction draws no junction between an n-well and the substrate, and the
MOS models carry none. bench/wells.py reads the net, drawn area and
perimeter of every n-well of the block from the GDS (bench/wells_layout.py,
run in $PYTHON_EXE), adds the kit's ddnwpsub diode for each from the well's
net to vss into the extracted netlist, and takes Gm at 125 C against 27 C at
codes 0, 8 and 15 as the temp bench does. ddnwpsub is the junction of an
isolation box's n-well and n-buried region to the substrate, the only
junction of the kit's diodes.lib between a lightly doped n region and the
substrate, fitted from -40 C to 125 C in reverse. Its leakage from the
model's area and edge terms, as the closed-form law of bench/wells.py (hand_leakage) gives it, agrees
with ngspice within 2 % for the replica's well at 125 C (about 1.15 nA at
1 V). The bench's table lists each well with its net:

.. list-table::
   :header-rows: 1

   * - Net
     - Before (um2, um)
     - After (um2, um)
     - Leakage after, tt, 125 C (nA)
   * - rail
     - 1333, 194 (gm_core)
     - 2344, 350 (gm_core, gm_replica)
     - 2.70
   * - rrep
     - 986, 152 (gm_replica)
     - none
     -
   * - vdd
     - 5523, 526 (gm_amp, pass device, tune_dac)
     - 4535, 492 (gm_amp, pass device, tune_dac)
     - 4.56

No well is left on a node that the tune or reference current feeds. The
p+ regions of tune_dac on b0 to b3, cas, dump and rrep sit in the well on
vdd, so their reverse leakage adds to the tune current rather than taking
from it, and it is part of the extracted devices that every bench solves
(*Design review*, case D of the findings after the first sign-off). The
dc and loop benches run on the extracted netlist without the junctions, so
the supply_current and phase_margin rows do not see them. The same bench
adds them for two more rows: ``--run supply`` takes the current into vdd at
mid code as the dc bench does (supply_current_wells, binding), and ``--run
loop`` the rail loop's phase margin by the loop bench's probe
(phase_margin_wells, stretch). Both rows stand on signoff/pending, with
the records of their attempts under doc/attempts.

The loop run does not solve its operating point with ddnwpsub in the
block. ngspice's first iteration from the power-up's .nodeset, which does
not reach the devices' inner nodes, failed there at 39 of the row's 45
points, and its pseudo-transient fallback left doutcaparea and
doutcapcorner with the companion conductance of its last 100 ns step
(4.8 uS at 0.26 nA, tt, code 8, 27 C). The loop run therefore solves each
junction alone, the kit's ddnwpsub at its well's voltage at the end of the
power-up, and puts its current, conductance and capacitance into the loop
deck in the junction's place, as a current source, a resistor and a
capacitor. The bench stops where a junction's diode shows a conductance
over four times its current over kT/q, where the loop deck's operating
point needs the fallback, and where a net of the deck lies more than 10 mV
from the power-up's end. At the six points where the iteration converged
with ddnwpsub in the block, the two forms agree within 0.001 deg (29.4277
and 29.4281 deg at tt, code 0, 125 C, from the signoff run at 303d13e and
``signoff sim signoff/spoilt_gm.toml wells_loop``), and a test compares the
stand-in with ddnwpsub through 1 Gohm in ac.

A run of the wells bench on an intermediate layout with only the replica's
well moved to rail (not kept) still lost Gm at code 0, 125 C. That run did
not separate the cause; the present layout, which adds the amplifier's tail
floor of case 22, meets the row at every point.

Code changes while running
~~~~~~~~~~~~~~~~~~~~~~~~~~

The code_step bench (bench/code_step.sch) steps the code register of
bench/code_steps.spice through 7, 8 (20 ms), 7 (30 ms), 0 (40 ms), 15
(55 ms) and 0 (65 ms), with 100 ns edges at the pins and vd held at 10 mV,
and bench/code_step_post.py takes, for the changes 7 to 8, 8 to 7, 0 to 15
and 15 to 0, the time until Gm stays within 1 % of its final value and the
greatest size of Gm over the greater settled Gm of the two codes. Its tests
hold both to drawn records, and a passage through another whole code
shorter than 1 us, which the four pins crossing their thresholds apart
produce, counts as part of the change.

Before, every point missed both rows: settling took 4.12 ms to 5.61 ms and
the overshoot was 8.46 to 18.6, both worst at ff, -40 C. At tt, 27 C, 7 to 8
took 2.02 ms and peaked at 8.93 times, 0 to 15 took 2.54 ms and peaked at
11.0 times, and 15 to 0 took 5.31 ms with an overshoot of 10.1.

The study deck switched one fix in at a time. Without steering, with the
off branches cut at the cas end by low-swing gates, the leakage of the off
branches into cas came back at code 0, 125 C (30 % drift at ff), so the
steering was kept. Moving the
replica's body to rail slowed the change from 15 to 0 (1.74 ms against
1.34 ms), which the tail floor of two units brought back to 1.28 ms; the
loop bench's phase margin stayed at 64 deg or more on the schematic with
the floor. With cc at 0.3 pF the rail overshot by about 70 mV from 0 to
15, so cc went to 0.9 pF.

On the extracted block without the filter on rrep (``signoff sim
signoff/spoilt_gm.toml code_step``), settling took at most 1.80 ms (ss,
-40 C) and the overshoot reached 1.52 at ff, 27 C, over its 1.5. That
change (0 to 15) lifts rrep by 25 mV over its final value within about
0.1 ms, while the replica's spoilt-source node lags, and the rail follows.
A capacitor from rrep to vss, tried as an ideal element in a copy of that
bench's decks (ff, 27 C), gave 1.43 with 100 fF and 1.28 with 300 fF, while
15 to 0 slowed from 1.43 ms to 1.60 ms and 1.78 ms; with 120 fF every point
met both rows (overshoot at most 1.41, settling at most 1.86 ms at ss,
125 C). The drawn filter is two 6.5 um cap_cmim units, about 130 fF at
typical and 0.9 and 1.1 times that at the capacitor corners.

The steering keeps the whole array running at every code, so the tune
array draws 15.5 units at every code where it drew the code's own share
before; with the low-swing supply, the pin's bias and the tail floor the
block draws at most 13.78 nA (was 10.20 nA) at ff, 125 C without the n-well
junctions, against the limit of 15 nA (*Current budget*).

The same changes made the block more sensitive to supply ripple, which no
row judged yet. A study deck on the extracted block (tt, 27 C, 50 mV peak at
1 kHz on vdd, Gm from runs at vd of +10 mV and -10 mV, not kept) gave
3.17 % peak to peak against the 1.88 % of the review's case 24 for the
block before. Case 24 takes it up.

Findings of the review of the sample-and-hold plan
--------------------------------------------------

The plan's review of the sample-and-hold and of the tune range lists findings
11 to 15. Each is listed here with the row, fault or run that covers it in
this project, or as not built yet; the rows and items not built yet stand on
signoff/pending under the keys of the plan.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Finding
     - What it asks
     - Covered by
   * - 11
     - The boost network's charge drawn through the input; the gate network
       precharged from vdd; input_current binding; read_error at codes 0, 8
       and 15
     - Not built yet: boot_switch, the dc_hold and read benches and the
       input_current and read_error rows of signoff/sample_hold.toml are on
       the pending list.
   * - 12
     - kT/C at ff, 125 C with cap_cmim at 0.9 times typical; hold capacitors
       of at least 1.22 pF drawn
     - Not built yet: hold_caps and the noise bench of sample_hold.
   * - 13
     - Leakage into rrep at code 0, 125 C and gm_temperature_codes
     - gm_temperature_codes, gm_line_codes and tune_ratio of
       signoff/spoilt_gm.toml at every corner and -40 C, 27 C and 125 C. The
       signoff run of the tune array with narrow switches (section Rail
       against a supply step) gave 7.35 %, 2.60 % and at least 26.3 against
       12 %, 3 % and 15, and Itune at code 0 at most 0.183 nA (dac_itune_low).
   * - 14
     - hold_caps_unequal must miss enough units to give twice the hold_error
       limit
     - Not built yet: the fault stands on the pending list
       (spevra:fault:hold_caps_unequal).
   * - 15
     - The stress bench starts with the hold side at 0 V and the input at
       0.7 V
     - Not built yet: the stress bench stands on the pending list
       (spevra:bench:stress).

The phase model that every sample_hold bench will use is built: its own test
(tests/test_phases.py, run by ``make test``) measured gaps of 2.0000 us on
both edges at 1 kS/s and 100 S/s and at 2.7 V and 3.6 V, levels within 1 mV
of the supply through a step from 2.7 V to 3.6 V, and fails for a gap 10 ns
short, an overlap, a track time off by 10 ns, a level 1 % low and a missing
or garbled parameter. The phases_overlap fault, which must also fail
spec:supply_current, waits for the dc_hold bench.
