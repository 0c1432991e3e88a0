# Crossing corners

The locked file signoff/spoilt_gm_crossings.limits.toml adds five points to the corners of the specification: tt at 3.3 V as a reference, slow transistors and cold at the low supply, fast transistors and hot at the low supply, and slow or fast transistors with resistors and capacitors of the other sense. signoff/spoilt_gm_crossings.toml runs the dc bench of spoilt_gm and the supply run of the wells bench at each of them on the extracted block, with the same cells, layouts and schematics as signoff/spoilt_gm.toml. It is run once, outside CI, because the crossings bound the corners of the specification rather than add to them.

## Run

The run was made on 2026-12-24 with

```
make layouts netlists benches
signoff run signoff/spoilt_gm_crossings.toml
```

on the present block (the tune array, rail loop and replica well of the second review; the layout of commit a1b17f4, whose signoff run the datasheet quotes). It ended SIGNOFF OPEN: drc, lvs and pex passed for the six cells, gm_flatness and supply_current were met at every crossing, and supply_current_wells, the current into vdd with the junction of every n-well to the substrate added as the wells bench adds them, missed its limit at ff_hot_low and stands on signoff/pending.

| Corner | Process | vdd (V) | T (C) | Passives | Gm (nS) | gm_flatness (%) | supply_current (nA) | supply_current_wells (nA) | Offset (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typical | 52.17 | 2.30 | 10.377 | 10.377 | 0.000 |
| ss_cold_low | ss | 2.7 | -40 | typical | 52.60 | 3.02 | 8.051 | 8.051 | 0.000 |
| ff_hot_low | ff | 2.7 | 125 | typical | 49.78 | 2.73 | 13.654 | 20.908 | 0.002 |
| ss_fast_passives | ss | 3.3 | 27 | res and cap bcs | 51.71 | 2.22 | 10.378 | 10.378 | 0.000 |
| ff_slow_passives | ff | 3.3 | 27 | res and cap wcs | 52.62 | 2.36 | 10.376 | 10.377 | 0.000 |

The limits are 8 % for gm_flatness and 15 nA for both supply rows. Without the junctions the worst figures are 3.02 % at ss_cold_low and 13.65 nA at ff_hot_low, inside the corners of the specification (supply_current at most 13.78 nA at ff, 125 C). With them the block draws 20.91 nA at ff_hot_low, 7.25 nA more, the wells' leakage at 125 C; at 27 C and -40 C the junctions leak under 0.01 nA. The block has no resistor, and cap_cmim sets only the compensation of the rail loop and the filter on rrep, so the passives barely move the dc figures.

## Mended

Nothing is mended for the crossings yet. supply_current_wells misses at 125 C in every corner of the specification as well, and its cause is that of the row wells in *Design review*, section Review of the signed-off block. Like that row, it stands on signoff/pending as out of reach of the present structure (*supply_current_wells, attempt 3: the tune array without its n-well*, section Analysis).
