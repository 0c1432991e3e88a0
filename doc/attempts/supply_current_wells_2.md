# supply_current_wells, attempt 2: no steering in the tune array

## Change

The dump switches of the tune array were held off (gates on vdd), so that a branch whose code bit is 0 draws nothing in place of being steered into the dump cascode to vss. At mid code this removes the 7 units that are dumped, 2.16 nA at ff, 125 C (*Current budget*, section Results).

## Runs

On a copy of the run folders of `signoff run signoff/spoilt_gm.toml` at 303d13e, with the gates of the four dump switches (X61, X62, X179 and X180 of the extracted netlist) moved from h0 to h3 onto vdd, ngspice alone, one thread:

- the wells_supply run at ff, 125 C, mid code;
- the wells run at ff, code 0, 125 C, which gives Gm against 27 C.

A form with the cas switches 10 um long, tried on the schematic netlists in the stop of commit 51848b3, gave 18.99 nA and 18.2 %.

## Figures

| Row | As drawn | Attempt | Limit |
|---|---|---|---|
| supply_current_wells, ff, 125 C (nA) | 21.03 | 18.98 | at most 15 |
| gm_temperature_wells, ff, code 0 (%) | 9.10 | 26.5 | at most 12 |

Without steering, the drain of an off branch rises to vdd, and its cas switch holds the whole supply across a channel that is off. At 125 C that switch leaks into cas, which at code 0 carries only the half unit, so Gm at code 0 rises by 26.5 % from 27 C. The current stays over the limit as well. The attempt was left out.
