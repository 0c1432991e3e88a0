# phase_margin_wells, attempt 2: less amplifier current, and capacitance on rail or rrep

## Change

Four forms, each on its own, at tt, code 0, 125 C:

- the amplifier's floor (the two units on nbias beside its tail) halved, which lowers the amplifier's transconductance at the lowest codes;
- 0.5 pF from rail to vss, to move the rail's pole down;
- 0.5 pF from rrep to vss;
- the rrep filter taken out.

## Runs

Copies of the wells_loop run at tt, code 0, 125 C with the extracted netlist edited, in the stop of commit 51848b3, whose message gives the figures. The copies were not kept.

## Figures

| Form | phase_margin_wells, tt, code 0, 125 C (deg) |
|---|---|
| as drawn | 29.4 |
| half the floor | 32.5 |
| 0.5 pF from rail to vss | 27.9 |
| 0.5 pF from rrep to vss | 17.3 |
| no rrep filter | 30.7 |
| limit | at least 45 |

None comes near 45 deg. A smaller floor was not tried, because in weak inversion the amplifier's transconductance and its current fall together, and its current is what moves the pass gate after a change of code, where code_settle has 5 % of margin. Capacitance on rail or rrep lowers a pole that already lies near the unity-gain frequency. The rrep filter is needed against the line step (*Design review*, case 22). All four were left out.
