# phase_margin_wells, attempt 3: the rail wells' leakage taken off the pass device

## Change

At code 0, 125 C the pass device feeds the core a fraction of a nanoampere and the wells of gm_core and gm_replica, which sit on rail, 2.7 nA of leakage. Its transconductance, and with it the loop's unity-gain frequency, rises about fourfold from 27 C, while the loop's second pole does not follow. The attempt ties the bodies and wells of every PMOS of gm_core and gm_replica to vdd in place of rail, so that this leakage comes from vdd past the pass device.

## Runs

Copies of the wells_loop runs at tt, code 0, 125 C, at ff, code 0, 125 C and at tt, code 0, 27 C of `signoff run signoff/spoilt_gm.toml` at 303d13e, with the body of every PMOS on rail in the extracted netlist moved to vdd and the junction of the rail wells moved from rail to vdd, run by the loop run of bench/wells.py as it stood at 303d13e, with ddnwpsub in the loop deck (the first iteration reached the operating point at all four, so no fallback state was read). As a check of the cause, a fourth copy at tt, code 0, 125 C moved only the junction, with the bodies left on rail.

## Figures

| Form | tt, code 0, 125 C | ff, code 0, 125 C | tt, code 0, 27 C |
|---|---|---|---|
| as drawn | 29.4 deg | 28.8 deg | |
| junction alone on vdd | 71.1 deg, unity gain 594 Hz | | |
| bodies and wells on vdd | no unity gain, loop gain -27 dB at 1 mHz | no unity gain, -29.6 dB | 62.1 deg |
| limit | at least 45 deg | | |

Moving the junction alone restores the margin, which confirms the cause. With the bodies on vdd, the PMOS thresholds rise by body effect and the rail settles near 1.30 V in place of 0.43 V at tt, 125 C. Every source and drain diffusion on rail then lies in a well at vdd, and at 125 C the leakage of those junctions into rail exceeds what the core draws at code 0, so the pass device turns off and the loop opens. The attempt was left out.

## Analysis

To hold 45 deg at code 0, 125 C the loop's unity-gain frequency must fall about 2.5 times or its second pole must rise as much. A larger compensation capacitor or less amplifier current lowers the first, but both slow the pass gate after a change of code, where code_settle has 5 % of margin (attempts 1 and 2). The second pole is set by the replica's tune current at code 0, which the tune range fixes. Taking the wells' leakage off the pass device (this attempt) needs the wells on a supply other than rail, and vdd opens the loop. The row is therefore out of reach of the present structure, and the block as drawn is its best figure that keeps every other row.
