# phase_margin_wells, attempt 1: a larger compensation capacitor

## Change

The compensation capacitor CC of gm_regulator, from the pass gate to vdd, raised from its drawn 0.9 pF (24.5 um square) to 1.8 pF and to 2.7 pF, which lowers the loop's unity-gain frequency in proportion.

## Runs

Copies of the wells_loop run at tt, code 0, 125 C, with the capacitor's value edited in the extracted netlist, and the schematic code_step bench at ss, 125 C with 2 pF (`signoff sim signoff/spoilt_gm.toml code_step --schematic` on a copy), in the stop of commit 51848b3, whose message gives the figures. The copies were not kept.

## Figures

| Capacitor | phase_margin_wells, tt, code 0, 125 C (deg) | code_settle, ss, 125 C (ms) |
|---|---|---|
| 0.9 pF, as drawn | 29.4 | 1.90 |
| 1.8 pF | 42.0 | |
| 2.0 pF | | 3.03 (schematic) |
| 2.7 pF | 48.3 | |
| limit | at least 45 | at most 2 |

code_settle, a binding row, is 1.90 ms against 2 ms as drawn, and the settling after a change of code slows as the capacitor grows (3.03 ms at 2 pF), so a capacitor large enough for 45 deg breaks code_settle. The attempt was left out.
