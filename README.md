# Spevra

Spevra is a library of Magic Tcl layout generators for IHP SG13G2 and its 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos, cap_cmim), and of the nanoamp blocks built from them for slow-signal filters. The first block is spoilt_gm, a weak-inversion transconductor with spoilt current sources in the combined N and P form, on a rail set by a replica loop and tuned by a 4-bit binary mirror array.

## Building

Two commands build and check everything from a clean clone:

```
make         # every layout, netlist and bench from source, the hand analysis, then signoff run
make test    # the project's own tests
```

`make` ends with the verdicts of `signoff run signoff/spoilt_gm.toml` and then of `signoff run signoff/library.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which holds every open item of the design, and `SIGNOFF FAIL` stops the build.

## Tools

| Tool | Used for |
|---|---|
| Magic 8.3 | layouts, drawn by the generators in gen/ with the kit's start-up file |
| xschem | cell schematics and testbenches, netlisted into build/ |
| ngspice 45 | simulation with the kit's models, and the XSPICE code register |
| Icarus Verilog, Verilator | the tune register in rtl/ and its d_cosim form |
| KLayout (Python module in $PYTHON_EXE) | the geometry check, and the kit's DRC deck in the library's timing run |
| signoff | the project's sign-off: DRC, LVS, extraction, the specification table, the planted faults and the lock of the specification |
| Python 3 with numpy, scipy, sympy, matplotlib, pytest | the hand analysis and the tests |
| GNU make, bash, patch | build and tests |

PDK_ROOT must name the folder that holds ihp-sg13g2, and PYTHON_EXE a Python with the klayout module. `.ci/run` checks for every tool, installs the Debian and Python packages the build uses, runs `make` and `make test`, and prints signoff/pending. No package had to be replaced by another.

## Specification

The specification is the locked set of files signoff/*.limits.toml, copied unchanged from the project's lock with `rsync -rl --exclude pending ../shared/lock/ .`. signoff/spoilt_gm.toml includes it and adds the implementation: cells, layouts, schematics, benches, faults and the project's own stretch rows. `signoff lock` compares the copies with the lock.

## The block

| Cell | Contents |
|---|---|
| gm_core | N and P spoilt-source pairs, two units per pair device and ten per tail (r = 5), each half in its guard ring |
| gm_replica | the core at half scale, diode-connected, on rrep |
| gm_amp | error amplifier: NMOS pair on rail and rrep, PMOS mirror load, tail from vcm |
| gm_regulator | replica, amplifier, pass device and a 0.3 pF cap_cmim from the amplifier output to vdd |
| tune_dac | PMOS mirror array of 1, 2, 4 and 8 units plus a half unit, with switches at the cas end of each stack, one shared cascode into rrep, the reference beside its cascode bias, and code inverters from long units |
| spoilt_gm | gm_core, gm_regulator and tune_dac laid out whole |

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

| Bench | Measures |
|---|---|
| dc | Gm at balance, flatness over abs(vd) up to 100 mV, offset and supply current of the whole block, from vd ramps after a supply ramp |
| temp | Gm against 27 C with the PTAT reference |
| line | Gm over vdd from 2.7 V to 3.6 V, and the rail after a vdd step |
| startup | settling of the rail after a 1 ms vdd ramp at codes 0, 8 and 15 |
| loop | phase margin of the rail loop by Tian's probe, inserted into the extracted netlist by bench/loop.py |
| tune | Gm at every code |
| noise, cm2f | input-referred noise from 1 Hz to 1 kHz, and the common-mode current at twice the signal frequency |
| budget | current of each branch, from ammeters inserted into the extracted netlist by bench/budget.py |
| core_dc, dac_tune | gm_core and tune_dac on their own |
| mirror | ratio error of mirror_11248 with its outputs swept from 0.5 V to 2.2 V at 1 nA a unit (library) |
| cmim | ratio error of the extracted branch capacitances of cmim_1124, from ac currents, by bench/cmim.py (library) |

## Folders

| Folder | Contents |
|---|---|
| gen/ | generator library and the recipe wrapper gen/run.tcl |
| cells/ | one layout recipe for each cell, and in cells/library/ those of the library's example cells |
| xschem/ | cell schematics and symbols, xschemrc, and in xschem/library/ the example cells' schematics |
| bench/ | testbenches, the code register and PTAT includes, and the command benches |
| analysis/ | hand analysis of the spoilt source and its device runs, and the library's timing run |
| rtl/ | tune register and its Icarus testbench |
| check/ | the geometry check and, in check/expected/, the groups and rings each cell must have |
| signoff/ | configurations, copies of the locked limits, pending |
| mk/ | make fragments |
| doc/ | hand analysis, current budget, design review table, the generator library |
| lef/ | the LEF views of spoilt_gm and, in lef/library/, of the example cells, written by Magic and held to the built ones by signoff's rebuilt check |
| tests/ | tests, cases/ (own inputs), fixtures/ (generated data with the command that made it), faults/ (planted faults), misses (failing cases that stay listed) |

veriloga/ holds the behavioural model that later work brings.

## Generators

The generators are Tcl procedures in the namespace spevra, loaded after the kit's start-up file. Each takes a dictionary of arguments, draws a new cell and returns its name. A bad argument stops the generator with an error that names it.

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
| spevra::route, spevra::bridge | metal3 lines across placed rows, and metal3 and metal4 joins between placed cells |

A recipe in cells/ is run by `SPEVRA_RECIPE=cells/NAME.tcl SPEVRA_GDS=build/gds/NAME.gds magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gen/run.tcl`, which make does. Magic exits with status 0 after an error in a sourced script, so the wrapper catches every error, deletes the GDS and exits 1.
