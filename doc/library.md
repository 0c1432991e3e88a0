# Generator library

The generators are signed off on their own through example cells, drawn at two or more sizes each by the recipes in cells/library/ and held to the xschem schematics in xschem/library/. signoff/library.toml lists the cells and includes the locked signoff/library.limits.toml, whose two rows are measured by the mirror and cmim benches. `make` runs `signoff run signoff/library.toml` after the block's configuration.

## Example cells

Every cell that holds MOS devices sits inside a guard ring drawn with the ring generator around the generator's cell, and the dummies' gates and the mirror taps reach onto that ring. The ports of such a cell are labelled in the top cell, on metal3 lines for the devices and on the ring's lower left corner for the ring net. The cmim cells are the generator's own cells, with their bottom plates on metal3 buses and the top plate on topmetal2. With `bus m4` the generator puts the bus of a single bottom net on metal4 instead, with no via to metal3, which leaves metal3 free for the lines of a cell under the array; it refuses a second bus net (tests/test_cmim.tcl). No example cell uses it; the drawn attempt at line_step in commit b25dae2 (kept on branch line-step) does.

| Cell | Generator | Drawn |
|---|---|---|
| pair2_row | pair | hv NMOS pair, two units per device, ABBA in one row, in a p+ ring |
| pair4_row | pair | four units per device, ABBAABBA in one row |
| pair4_cross | pair | four units per device as a 2-D cross, ABBA over BAAB (`rows 2`) |
| mirror_11248 | mirror | hv NMOS 1:1:2:4:8, one reference unit and outputs of 1, 2, 4 and 8 units, each unit a stack of depth 3, in eight rows |
| mirror_123p | mirror | hv PMOS 1:2:3, stacks of depth 2, in three rows, in an n-well ring |
| stack2 | stack | two hv NMOS units in series |
| stack4 | stack | two strings of four units in series, folded into two rows |
| cmim_1124 | cmim | cap_cmim branches 1:1:2:4 of 10 um units with one ring of dummies |
| cmim_1124816 | cmim | branches 1:1:2:4:8:16 of 10 um units |
| ring_psub_box | ring | p+ substrate ring around a given box that holds one hv NMOS unit |
| ring_nwell_box | ring | n+ ring in its n-well around a given box that holds one hv PMOS unit |
| ring_psub_cells | ring | p+ ring around two placed hv NMOS units (`cells`) |
| ring_nwell_cells | ring | n-well ring around two placed hv PMOS units |

The mirror example uses a stack depth of 3, which the architecture sets in its section The generator library because depth 1 misses the mirror_ratio row and depth 2 meets it with almost no margin. Its reference is diode-connected on the gate net g. Each row of the mirror holds at most two drain nets, which with the source are the three metal2 tracks that a 2 um row carries, so the 16 stacks are dealt into eight rows.

Two generators gained an argument for these cells, each with a default that keeps the cells of spoilt_gm as they were drawn:

| Generator | Argument | Default | Effect |
|---|---|---|---|
| pair | rows | 1 | an even number of rows of units / rows units of each device, every second row with A and B exchanged, joined by metal3 lines; the dummies' tie is left to reach, as in one row |
| ring | cells, margin | {}, 1.0 | a ring around placed cells {cell x y}, their recorded boxes grown by margin, in place of box |

A cross of two units per device (AB over BA) is not among the cells, because the gate strips of one device in its two rows share no span for the single metal3 line that spevra::route draws for a net.

## Benches

| Bench | Stimulus | Figures |
|---|---|---|
| mirror (bench/mirror.spice) | 1 nA from vdd into g; every output held by a 0 V ammeter on one source swept from 0.5 V to 2.2 V in 10 mV steps | ratio_err_pct, out0_err_pct to out3_err_pct, i3_low_na and i3_high_na (out3 at 0.5 V and 2.2 V) |
| cmim (bench/cmim.py) | 1 V ac at 1 MHz on the top plate, every bottom plate held at ground by a 0 V ammeter | ratio_err_pct, cap_b0_ff to cap_b3_ff, unit_ff, worst_branch |

The mirror bench takes the reference current I(ref) as the 1 nA of its source, and the error of output k as abs(I(k)/(w(k) I(ref)) - 1) with w(k) of 1, 2, 4 and 8, the largest over the sweep. The outputs are swept together, since they share no node but the gate and the source.

The cmim bench copies nothing from the netlist. It instantiates the cell from $SIGNOFF_NETLIST and takes each branch's capacitance as the imaginary part of its ammeter current over 2 pi f. A branch's capacitance is therefore that between the top plate and its bottom plate, both the mim units and the extracted wiring, and the couplings to ground and between bottom plates are left out. C(unit) is the array's mean unit, the sum of the branch capacitances over the sum of the weights.

## Results

`signoff run signoff/library.toml` ended with SIGNOFF PASS: DRC, LVS, extraction, LEF and the rebuilt LEF views passed for all 13 cells, and both rows were met on the extracted netlists.

| mirror_ratio (%) | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt, 3.3 V | 0.636 | 0.494 | 0.936 |
| ss, 2.7 V | 0.615 | 0.479 | 0.985 |
| ff, 3.6 V | 0.658 | 0.511 | 0.886 |

At 125 C every output falls short of its share by nearly the same amount at both ends of the sweep (out3 gives 7.92 nA at 0.5 V and 7.95 nA at 2.2 V at ss), so the margin of 0.015 points at ss, 125 C is set on the reference side and not by the output resistance of the stacks.

| cmim_ratio (%) | tt | ss | ff |
|---|---|---|---|
| 1:1:2:4 | 0.136 | 0.124 | 0.151 |

At tt the branches measure 154.61 fF, 154.48 fF, 308.39 fF and 617.77 fF, and the worst branch is the one of weight 2.

`make check-library-geometry` runs the geometry check on every example cell with its entry in check/expected/. The pairs are held to one centroid for A and B, in the 2-D cross in both directions, and every cell's MOS gates to a ring of their kind. The branches of a mirror share their gate net, which is how the check tells devices apart, so a mirror entry counts its units and dummies and holds them inside the ring, and the cmim arrays have no MOS device to check.

## Cost against size

The table gives the wall time of one Magic run that draws the array and writes its GDS, and of the kit's full KLayout deck (ihp-sg13g2.drc, deep mode, one thread) on that GDS. It was written by `make library-timing` (`python3 analysis/library_timing.py`), run under `taskset -c 5,6` on a machine shared with other jobs, so the figures are a guide and not a gate. The mirror arrays have one reference unit, binary outputs and depth 1, two stacks a row, and the cmim arrays 1:1:2:4... branches of 10 um units with one ring of dummies. Magic's start-up with an empty recipe took 0.37 s of each generation time.

| Generator | Units | Generation (s) | DRC (s) | DRC violations |
|---|---|---|---|---|
| mirror | 8 | 0.42 | 6.9 | 0 |
| mirror | 32 | 0.52 | 7.8 | 0 |
| mirror | 128 | 0.72 | 12.8 | 0 |
| mirror | 512 | 2.02 | 23.8 | 0 |
| cmim | 8 | 0.27 | 5.8 | 0 |
| cmim | 32 | 0.42 | 6.4 | 0 |
| cmim | 128 | 0.42 | 6.9 | 0 |
| cmim | 512 | 0.47 | 10.3 | 0 |

The deck's own set-up of about 6 s dominates DRC up to a few hundred units. A mirror of 512 units, 256 rows of two stacks each, takes close to five times the drawing time of 128 units beyond Magic's start-up, and a cmim array grows far more slowly because its units are few large shapes. Differences under 0.1 s are within the spread of Magic's start-up.
