# Crossing corners

The locked file signoff/spoilt_gm_crossings.limits.toml adds five points to the corners of the specification: tt at 3.3 V as a reference, slow transistors and cold at the low supply, fast transistors and hot at the low supply, and slow or fast transistors with resistors and capacitors of the other sense. signoff/spoilt_gm_crossings.toml runs the dc bench of spoilt_gm at each of them on the extracted block, with the same cells, layouts and schematics as signoff/spoilt_gm.toml. It is run once, outside CI, because the crossings bound the corners of the specification rather than add to them.

## Run

The run was made on 2026-12-23 with

```
make layouts netlists benches
signoff run signoff/spoilt_gm_crossings.toml
```

on the final layout of this release, the block packed into one column of 14691 um2 (the layout of the SIGNOFF PASS of signoff/spoilt_gm.toml whose figures *Design review* quotes). It ended SIGNOFF PASS: drc, lvs and pex passed for the six cells, and both rows were met at every crossing. An earlier run on the layout before the packing gave the same figures within 0.002 points and 0.001 nA.

| Corner | Process | vdd (V) | T (C) | Passives | Gm (nS) | gm_flatness (%) | supply_current (nA) | Offset (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typical | 52.18 | 2.25 | 7.624 | 0.000 |
| ss_cold_low | ss | 2.7 | -40 | typical | 52.63 | 3.05 | 5.923 | 0.000 |
| ff_hot_low | ff | 2.7 | 125 | typical | 48.57 | 2.80 | 9.828 | 0.002 |
| ss_fast_passives | ss | 3.3 | 27 | res and cap bcs | 51.73 | 2.16 | 7.624 | 0.000 |
| ff_slow_passives | ff | 3.3 | 27 | res and cap wcs | 52.63 | 2.32 | 7.629 | 0.000 |

The limits are 8 % for gm_flatness and 15 nA for supply_current. The worst figures are 3.05 % at ss_cold_low and 9.83 nA at ff_hot_low, so the crossings lie inside the corners of the specification (3.26 % and 9.88 nA there). The block has no resistor, and cap_cmim sets only the compensation of the rail loop, so the passives barely move the dc figures.

## Mended

Nothing failed at the crossings, so nothing was mended for them. The block they ran on already carried the repairs of the rows over the tune range (*Design review*, section Findings after the first sign-off).
