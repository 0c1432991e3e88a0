# supply_current_wells, attempt 1: replica at a quarter of its scale

## Change

The replica and the unit devices of the tune array were drawn at W = 1 um in place of 2 um, and the amplifier tail at W = 1 um, so that the replica carries a quarter of its present tune current for the same core current. The layout was not redrawn; the change was made on the schematic netlists.

## Run

`signoff sim signoff/spoilt_gm.toml wells_supply wells --schematic` at ff, 125 C, on a copy of the project with the edited schematics (the stop of commit 51848b3, whose message gives the figures). The copy was not kept.

## Figures

| Row | As drawn | Attempt | Limit |
|---|---|---|---|
| supply_current_wells, ff, 125 C (nA) | 21.09 | 18.04 | at most 15 |
| gm_temperature_wells, code 0 (%) | | 17.9 | at most 12 |
| gm_temperature_codes, code 0 (%) | | 18.6 | at most 12 |

The current fell by 3.05 nA and stayed over the limit. At code 0 the tune current is half a unit, and the leakage of the switched-off branches of the array, tens of picoamps at 125 C, is then a four times larger part of it, so Gm at code 0, 125 C moves by 17.9 % from 27 C. The attempt breaks two binding rows and was left out.
