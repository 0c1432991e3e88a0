# Spevra

Spevra is a library of Magic Tcl layout generators for IHP SG13G2 and its 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos, cap_cmim), and of the nanoamp blocks built from them for slow-signal filters. The first block is spoilt_gm, a weak-inversion transconductor with spoilt current sources in the combined N and P form, on a rail set by a replica loop and tuned by a 4-bit binary mirror array.

## Building

Two commands build and check everything from a clean clone:

```
make         # every layout, netlist and bench from source, the hand analysis, then signoff run
make test    # the project's own tests
```

`make` ends with the verdicts of `signoff run signoff/spoilt_gm.toml`, of `signoff run signoff/library.toml` and of `signoff run signoff/sample_hold.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which holds every open item of the design, and `SIGNOFF FAIL` stops the build.

Nearly all the time of a clean `make` goes into the benches of signoff run. A clean `make` of commit 51848b3 took 45 min 14 s on 8 cores and 324 CPU-minutes (`time make`, user time), over the 200 CPU-minutes that the whole of `.ci/run` may take: signoff/spoilt_gm.toml's benches ran for about 317 minutes in all, the dc bench 103 (183 runs, 120 of them mismatch samples), line 62, tune 31, wells_loop 30 and loop 26 (from the times of each run's files). Cutting that cost is open work; no bench has been shortened yet.

| Target | Builds or runs |
|---|---|
| all (the default) | analysis, then signoff |
| layouts | the GDS of every cell in build/gds/ and its LEF in build/lef/ (GDS_DIR, LEF_DIR and RECIPE_DIR can name other folders) |
| netlists | the cell netlists in build/netlist/, from xschem/ |
| benches | the bench decks in build/bench/, from bench/ |
| signoff | layouts, netlists and benches, then `signoff run` on each configuration |
| analysis | the hand analysis page, compared with doc/spoilt_source.md |
| analysis-fixture | new device runs for the hand analysis, written into tests/fixtures/ (not part of CI) |
| rtl | the tune register as a Verilator library for d_cosim, in build/rtl/ |
| check-geometry, check-geometry-CELL | the geometry check of every cell, or of one |
| floorplan | the device areas and cell boxes of build/gds/spoilt_gm.gds, printed by analysis/floorplan.py |
| veriloga | the behavioural model compiled by OpenVAF into build/spoilt_gm.osdi |
| model-track | the model against the extracted block (check/model_track.py), into build/model_track/ |
| model-fit | new transistor runs, and the model card veriloga/spoilt_gm.spice fitted to them (not part of CI) |
| datasheet | doc/spoilt_gm.md and its plots, from the last signoff run and the model-track runs |
| datasheet-check | the datasheet generated into build/datasheet/ and compared with doc/ |
| test | layouts and netlists, then tests/run.sh |
| clean | removes build/ |

One bench runs on the extracted block at one corner with `signoff sim signoff/spoilt_gm.toml BENCH --corner tt`, for example with BENCH set to dc, after `make layouts netlists benches`. The bench names are those of the table below.

## Tools

| Tool | Used for |
|---|---|
| Magic 8.3 | layouts, drawn by the generators in gen/ with the kit's start-up file |
| xschem | cell schematics and testbenches, netlisted into build/ |
| netgen | LVS, run by signoff on the netlist that Magic extracts |
| ngspice 45 | simulation with the kit's models, the XSPICE code register and the OSDI model |
| OpenVAF | the Verilog-A model, compiled to OSDI |
| Icarus Verilog, Verilator | the tune register in rtl/ and its d_cosim form |
| KLayout (Python module in $PYTHON_EXE) | the geometry check, and the kit's DRC deck in the library's timing run |
| signoff | the project's sign-off: DRC, LVS, extraction, the specification table, the planted faults and the lock of the specification |
| Python 3 with numpy, scipy, sympy, matplotlib, pytest (requirements.txt) | the hand analysis, the command benches and the tests |
| GNU make, bash, patch | build and tests |

PDK_ROOT must name the folder that holds ihp-sg13g2, and PYTHON_EXE a Python with the klayout module. `.ci/run` checks for every tool, installs the Debian packages the build uses (python3-venv among them, where `python3 -m venv` can't run), installs requirements.txt into the virtual environment build/venv, puts build/venv/bin first on PATH so that every `python3` of make and the tests is the one of that environment, runs `make` and `make test`, and prints signoff/pending. The klayout steps run in $PYTHON_EXE. `make clean` removes build/venv as well, and the next `.ci/run` makes it again. No package had to be replaced by another.

## Specification

The specification is the locked set of files signoff/*.limits.toml, copied unchanged from the project's lock with `rsync -rl --exclude pending ../shared/lock/ .`. signoff/spoilt_gm.toml includes it and adds the implementation: cells, layouts, schematics, benches, faults and the project's own stretch rows. `signoff lock` compares the copies with the lock.

## The block

| Cell | Contents |
|---|---|
| gm_core | N and P spoilt-source pairs, two units per pair device and ten per tail (r = 5), each half in its guard ring |
| gm_replica | the core at half scale, diode-connected, on rrep; its n-well, well ring and PMOS bodies on rail, so that their junctions to the substrate draw from the pass device and not from the tune current |
| gm_amp | error amplifier: NMOS pair on rail and rrep, PMOS mirror load, tail from vcm, and beside it a floor of two units on nbias, which keeps the amplifier fast at the lowest codes |
| gm_regulator | replica, amplifier, pass device and a 0.9 pF cap_cmim from the amplifier output to vdd, drawn over the amplifier |
| tune_dac | PMOS mirror array of 1, 2, 4 and 8 units plus a half unit on gref. Each branch is steered by two PMOS switches (1.9 um by 4 um) either to cas, which one cascode on vbc feeds into rrep, or to dump, which a second cascode on vbc takes to vss, so that a branch's inner node stays put when the code changes. The switch gates are driven by two inverter stages between vdd and vsw, a low level one PMOS and one NMOS gate voltage below vdd, with a 0.3 pF cap_cmim from vsw to vdd. The reference with its cascode stands beside the cascode-bias stack. The iref pin is taken in by an NMOS from the bias stack whose gate is on ngate, set by a mirror unit into two NMOS diodes, so that the pin does not move with the code; the lower diode's node, nbias, also biases vsw's sink and the floor of gm_amp. A start-up NMOS from vbc to vss is lifted at power-up by a PMOS capacitor to vdd and held off by an NMOS on rrep. A 2 pF cap_cmim from gref to vdd lies over the array |
| spoilt_gm | gm_core, gm_regulator and tune_dac laid out whole, and a filter of two 6.5 um cap_cmim units (about 130 fF) from rrep to vss in the column right of tune_dac |

### Pins of spoilt_gm

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 2.7 V to 3.6 V, ground and substrate |
| inp, inn | input | differential input, common mode at vcm (see the input common-mode range below) |
| outp, outn | output | differential output current, held at vcm by the load |
| vcm | output | common-mode reference from the replica |
| iref | input | tune reference current sunk from the pin, which sits one NMOS gate voltage below ngate, itself two NMOS diode voltages above vss, so that it does not move with the code (0.18 V to 0.52 V over the corners, temperatures and codes; row iref_pin). Every bench sinks it with the PTAT model of bench/ptat.spice (a current to vss that fades out as the pin nears vss, as an NMOS output in weak inversion does) and puts 1 pF from the pin to vss |
| code0 to code3 | input | tune code, 0 V or vdd, from a register on the same vdd (the code pins follow the supply node in every bench) |
| rail | output | regulated cell supply, for probing and for further cores |

The input common mode must stay within -30 mV and +15 mV of vcm for gm_mid and gm_flatness to hold at tt, 27 C (*Design review*, section Findings after the first sign-off). The window holds at 27 C; at -40 C both of its ends fail gm_flatness (16.3 % at +15 mV and 16.7 % at -30 mV, tt, mid code, against 8 %, from `signoff sim signoff/spoilt_gm.toml dc --corner tt --at cm_offset=0.015,-0.030 --at temp=-40`), so in the cold the input common mode must be held closer to vcm. At 125 C both ends hold.

Every cell is drawn by a recipe in cells/ and has an xschem schematic in xschem/. doc/spoilt_source.md holds the hand analysis that chose r, doc/current_budget.md the current of each branch, and doc/design_review.rst the project's table of the design review.

## The library's example cells

signoff/library.toml signs off the generators on their own, through example cells drawn by the recipes in cells/library/ with schematics in xschem/library/. doc/library.md describes them, with the benches' results and the generation and DRC time against size (`make library-timing`).

| Cell | Generator and size |
|---|---|
| pair2_row, pair4_row, pair4_cross | pair of two and four units per device, ABBA rows and a 2-D cross |
| mirror_11248, mirror_123p | hv NMOS mirror 1:1:2:4:8 at stack depth 3, hv PMOS mirror 1:2:3 at depth 2 |
| stack2, stack4 | stacks of depth 2 and 4 |
| cmim_1124, cmim_1124816 | cap_cmim arrays 1:1:2:4 and 1:1:2:4:8:16 |
| ring_psub_box, ring_nwell_box, ring_psub_cells, ring_nwell_cells | substrate and well rings around a box and around a set of cells |

## Benches

The whole-block benches share their surroundings of spoilt_gm (bench/surroundings.spice: vd about the input common mode, the outputs held at vcm, 1 pF on iref and on each code pin) and their solver options (bench/options.spice), and add only their own stimulus and control block.

| Bench | Measures |
|---|---|
| dc | Gm at balance, flatness over abs(vd) up to 100 mV, offset and supply current of the whole block, from vd ramps after a supply ramp |
| temp | Gm against 27 C with the PTAT reference |
| line | Gm over vdd from 2.7 V to 3.6 V, and the rail after a vdd step |
| startup | settling of the rail after a 1 ms vdd ramp at codes 0, 8 and 15 |
| loop | phase margin of the rail loop by Tian's probe, inserted into the extracted netlist by bench/loop.py; the operating point starts from the node voltages of a power-up run (vdd ramped in 1 ms, the state at 10 ms) |
| tune | Gm at every code |
| cm | Gm and the common-mode output current with the input common mode at vcm and 30 mV above and below it, outputs at vcm |
| noise, cm2f | input-referred noise from 1 Hz to 1 kHz, and the common-mode current at twice the signal frequency |
| budget | current of each branch, from ammeters inserted into the extracted netlist by bench/budget.py, at an operating point found as in the loop bench |
| wells, wells_supply, wells_loop | with the junction of every n-well to the substrate added to the extracted netlist by bench/wells.py, from the kit's ddnwpsub diode and each well's drawn area and perimeter (bench/wells_layout.py), since extraction draws no such junction: Gm at 125 C against 27 C at codes 0, 8 and 15 (`--run drift`), the current into vdd at mid code as the dc bench takes it (`--run supply`), and the rail loop's phase margin by the loop bench's probe, with each junction put in as the current, conductance and capacitance that ddnwpsub alone has at its voltage after the power-up (`--run loop`) |
| code_step | Gm while the code register steps the code 7 to 8, 8 to 7, 0 to 15 and 15 to 0 (100 ns edges, vd at 10 mV); bench/code_step_post.py takes the settling time into 1 % and the peak against the settled Gm |
| core_dc, dac_tune | gm_core and tune_dac on their own |
| mirror | ratio error of mirror_11248 with its outputs swept from 0.5 V to 2.2 V at 1 nA a unit (library) |
| cmim | ratio error of the extracted branch capacitances of cmim_1124, from ac currents, by bench/cmim.py (library) |

## The sample-and-hold (next release)

signoff/sample_hold.toml includes the locked limits of sample_hold and names the cells, benches and views the plan asks for. None of them is built yet, so its run ends `SIGNOFF OPEN`, each failing item standing on signoff/pending. What is built is the phase model of the benches, bench/phases.spice: an XSPICE digital model (a master clock, the same clock delayed by the gap, an AND and a NOR, and dac_bridge levels multiplied by the supply node) that gives phi1 (track) and phi2 (hold) with a stated gap on both edges and 10 ns edges, with the rate and the track time as parameters. bench/phases_check.py runs it alone in ngspice and measures both gaps, the clearance at a tenth of the supply, the track time and the levels against the supply, and fails on a gap under the stated one, an overlap or a level off the supply; tests/test_phases.py runs it at 1 kS/s and 100 S/s, at 2.7 V, 3.6 V and through a step, and holds its measurement to drawn waveforms.

## Folders

| Folder | Contents |
|---|---|
| gen/ | generator library and the recipe wrapper gen/run.tcl |
| cells/ | one layout recipe for each cell, and in cells/library/ those of the library's example cells |
| xschem/ | cell schematics and symbols, xschemrc, xschem/tune_dac.py (which writes tune_dac's schematic from its device table) and in xschem/library/ the example cells' schematics |
| bench/ | testbenches, the code register and PTAT includes, and the command benches |
| analysis/ | hand analysis of the spoilt source and its device runs, the library's timing run, and the floorplan's area count |
| rtl/ | tune register and its Icarus testbench |
| check/ | the geometry check and, in check/expected/, the groups and rings each cell must have, and the model's tracking check and fit |
| signoff/ | configurations, copies of the locked limits, pending |
| mk/ | make fragments |
| doc/ | datasheet and its generator, hand analysis, current budget, floorplan, crossing run, design review table, the generator library |
| veriloga/ | the behavioural model of spoilt_gm and its model card |
| lef/ | the LEF views of spoilt_gm and, in lef/library/, of the example cells, written by Magic and held to the built ones by signoff's rebuilt check |
| tests/ | tests, cases/ (own inputs), fixtures/ (generated data with the command that made it), faults/ (planted faults), misses (failing cases that stay listed) |

## Behavioural model

veriloga/spoilt_gm.va is a Verilog-A model of spoilt_gm with the pins and pin order of the symbol. veriloga/spoilt_gm.spice holds its model card and a subcircuit spoilt_gm around it, so that a bench that includes this file in place of the extracted netlist, and loads build/spoilt_gm.osdi with an `osdi` line in its .spiceinit, runs on the model. The card is generated by `make model-fit`, which fits it to transistor runs of the extracted block at tt. `make model-track` holds the model to the extracted block (check/model_track.py), and `make test` runs it. doc/spoilt_gm.md, the datasheet, describes the model's law, its reach and its error.

## Datasheet

doc/spoilt_gm.md and its two plots are generated by doc/datasheet.py from the specification table and figures of the last `signoff run` (build/signoff/spoilt_gm/spec/), the tune bench's logs and the model-track runs. After a change that moves a figure, commit the change, run `make` and `make datasheet`, and commit the page and plots. `make datasheet-check`, which `make test` runs, generates them again into build/datasheet/ and compares them with doc/ byte for byte, taking only the line that names the commit from the committed page.

## Generators

The generators are Tcl procedures in the namespace spevra, loaded after the kit's start-up file. Each takes a dictionary of arguments, draws a new cell and returns its name. A bad argument stops the generator with an error that names the generator and the argument, and a generator that fails deletes every cell it had drawn, so that it can be called again under the same names.

| Procedure | Draws |
|---|---|
| spevra::row | a row of hv devices on shared diffusion, with stacks and diffusion breaks, metal2 tracks for its region nets and metal1 gate strips |
| spevra::unit | one hv unit, W = 2 um, L = 10 um |
| spevra::pair | a common-centroid pair row (pattern ABBA by default) with dummies at both ends, or a 2-D cross of rows |
| spevra::stack | parallel strings of series units, folded into rows |
| spevra::mirror | a ratioed mirror array of unit stacks, with optional switches and taps |
| spevra::cmim | a cap_cmim array with common-centroid placement and dummies |
| spevra::ring | a closed p+ substrate ring, or an n+ ring in its n-well, with contacts and a metal1 strap, around a box or a set of placed cells |
| spevra::core | the N and P spoilt-source core, or its diode-connected replica |
| spevra::route, spevra::bridge | metal3 lines across placed rows, and metal3 and metal4 joins between placed cells, drawn into the cell being edited |
| spevra::subcell | a subcell drawn from its recipe in the folder of the recipe being run, once a session and in a namespace of its own |
| spevra::stack_rows, spevra::well_base | placement of rows from the bottom up, and the base of an n-well half above a substrate half |

spevra::route and spevra::bridge take positional arguments in place of a dictionary: `spevra::route ROWS NETS ?TAKEN?` (placed rows as {cell x y}, the nets, and the x of lines already drawn) and `spevra::bridge A B Y` (two points {x y} and the height of the metal4 join).

A recipe in cells/ is run by `SPEVRA_RECIPE=cells/NAME.tcl SPEVRA_GDS=build/gds/NAME.gds magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gen/run.tcl`, which make does. Magic exits with status 0 after an error in a sourced script, so the wrapper catches every error, deletes the GDS and exits 1. It also fails when Magic has not loaded the ihp-sg13g2 technology (naming PDK_ROOT), when the recipe calls exit, and when the recipe returns a cell other than NAME. The LEF it writes opens with a comment line that names the recipe. A recipe draws its subcells with `spevra::subcell NAME`, and make reads those calls to learn which recipes each layout depends on.
