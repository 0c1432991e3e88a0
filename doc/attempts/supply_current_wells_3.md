# supply_current_wells, attempt 3: the tune array without its n-well

## Change

The n-well of tune_dac (3646 um2 with 241.6 um of edge, the ring tune_ring_p) is the largest single well of the block, and a redrawn tune array can shrink it but not remove it, since the array's mirror units, switches and cascodes are PMOS. The attempt takes the bound of any such redraw: the junction of that well is left out of the supply run altogether. A second form adds attempt 2 (no steering) and turns off the amplifier's floor (the two units on nbias) as well.

## Runs

On copies of the wells_supply run at ff, 125 C, mid code, and of the wells run at ff, code 0, 125 C, of `signoff run signoff/spoilt_gm.toml` at 303d13e, ngspice alone, one thread. The junction on vdd was given the area and edge of the wells of gm_amp and of the pass device alone (888.62 um2, 250.44 um). In the second form the gates of the dump switches were on vdd and the gates of the floor devices (X8 and X59) on vss.

## Figures

| Form | supply_current_wells, ff, 125 C (nA) | gm_temperature_wells, ff, code 0 (%) |
|---|---|---|
| as drawn | 21.03 | 9.10 |
| no well under tune_dac | 17.92 | |
| no well under tune_dac, no steering, no floor | 15.23 | 24.2 |
| limit | at most 15 | at most 12 |

Even a tune array with no well at all leaves 17.92 nA. With steering and the floor taken away too, which breaks gm_temperature_wells and removes the amplifier's bias at the lowest codes, the block still draws 15.23 nA.

## Analysis

At ff, 125 C, mid code the parts that the structure of the specification fixes add up to 14.52 nA: the core 5.24 nA for its Gm, the replica's tune current 2.64 nA (8.5 units), the amplifier tail at 0.70 of it, 1.85 nA, the reference 0.65 nA (the PTAT sink and the mirror unit into ngate), and the leakage of the wells of gm_core (1.52 nA), gm_replica (1.18 nA), gm_amp (0.93 nA) and the pass device (0.51 nA). The leakage is 0.618 pA/um2 and 3.57 pA/um of edge at 125 C, as the kit's ddnwpsub gives it for the two nets of the wells bench. The remaining 0.48 nA would have to carry the tune array's well, its logic (0.57 nA now), steering (2.16 nA) and the amplifier floor (0.65 nA). Attempt 1 shows that the tune current can't be made smaller, attempt 2 that steering can't go, and the PMOS array's well alone needs about 0.8 nA at the area of its gates. The row is therefore out of reach of the present structure, and the block as drawn, at 21.03 nA, is its best figure that keeps every other row.
