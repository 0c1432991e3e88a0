# Floorplan of spoilt_gm

spoilt_gm is one column of three cells, placed flush left from the bottom up: tune_dac, gm_regulator and gm_core. gm_regulator is a column of its own, with gm_replica at the bottom, gm_amp above it with the 0.9 pF compensation capacitor drawn over it, and the pass device at the top. The replica supply's filter, two cap_cmim units of 6.5 um, stands in the column to the right of the tune array, which the tune array leaves free (*Design review*, section Review of the signed-off block). The block is as wide as gm_core (80.7 um), whose tail rows of five units are its widest rows.

The cells stand 1.5 um apart in spoilt_gm (`well_gap` in cells/spoilt_gm.tcl), which keeps every n-well clear of the next cell's p+ ring and holds three metal4 lines at 1 um pitch over the rings. Inside gm_regulator the replica and the amplifier stand 1.5 um apart and the amplifier and the pass well 1 um apart, and the two n-wells on vdd face each other across that gap. The lines between cells are metal3 from each end to a metal4 run, as elsewhere in the generators.

The regulator leaves 6.3 um of the block's width free on its right. That strip carries, on metal3, vdd up from the tune array's well ring to the pass device, vss down from the core's p+ ring to the replica's, and the regulator's own vcm and rrep lines, which leave it at its top and bottom edges there. Below the regulator, the vss line goes on down the column right of the tune array to the buses of the replica supply's filter, and a line from rrep's join between the tune array and the regulator comes down to the filter's top plates. The rail comes down the right side of the core's well ring to the pass device.

## Cell boxes

Every box is that of the cell's drawn shapes in the GDS. Before is the floorplan this one replaces, with the regulator and the core side by side above the tune array.

| Cell | Before (um) | Before (um2) | Now (um) | Now (um2) |
|---|---|---|---|---|
| spoilt_gm | 184.95 x 167.20 | 30924 | 80.70 x 183.84 | 14836 |
| tune_dac | 79.20 x 73.81 | 5846 | 64.00 x 79.88 | 5112 |
| gm_regulator | 90.25 x 80.96 | 7307 | 74.40 x 69.62 | 5180 |
| gm_replica | 59.70 x 34.31 | 2048 | 61.20 x 34.31 | 2100 |
| gm_amp | 71.70 x 21.77 | 1561 | 71.70 x 21.77 | 1561 |
| reg_cc (capacitor) | 28.80 x 12.15 | 350 | 30.90 x 26.65 | 823 |
| rrep_filter (capacitor, two placed) | | | 12.90 x 8.65 | 112 |
| gm_core | 80.70 x 34.31 | 2769 | 80.70 x 34.31 | 2769 |

No device was drawn smaller. Since that floorplan, tune_dac has been redrawn twice: for the line_step row (*Design review*, section Rail against a supply step: narrower switches, the iref pin's device and the start-up beside the inverters, a 2 pF capacitor from gref to vdd over the array), and for the second review's cases 21 and 22 (*Design review*, section Review of the signed-off block: each branch steered between cas and a dump, two-stage switch drivers on a low-swing supply vsw with its 0.3 pF capacitor, and the bias of the pin's gate). The same review moved gm_replica's well to rail, which widened it by 1.5 um, gave gm_amp a tail floor of two units and gm_regulator a 0.9 pF capacitor. The Now column and the tables below are of that block.

## Device groups

The gate area of a group is the area of its active under gate poly. Its least area is, for each row, the box of the row's diffusion and gate poly, which the row generator draws at its least contacted pitch with the dummies and the diffusion breaks the matching structure needs, and for the capacitor the area of its MIM plates. Rings, wells, the spacing between rows and the room for lines are not part of any group, so they make up the overhead.

| Device group | Rows | Gates | Gate area (um2) | Least area (um2) |
|---|---|---|---|---|
| core input pairs | 2 | 12 | 240.0 | 393.7 |
| core tails | 4 | 28 | 560.0 | 809.4 |
| replica | 6 | 26 | 520.0 | 801.3 |
| amplifier pair and tail | 2 | 11 | 220.0 | 342.9 |
| amplifier load | 1 | 6 | 120.0 | 196.8 |
| pass device | 1 | 3 | 60.0 | 94.7 |
| compensation capacitor | 1 | 0 | 0.0 | 600.2 |
| replica supply filter | 2 | 0 | 0.0 | 84.5 |
| tune mirror | 8 | 33 | 660.0 | 979.5 |
| tune switches and dump cascode | 5 | 9 | 68.4 | 110.9 |
| tune bias and cascode | 2 | 7 | 104.2 | 170.9 |
| pin and switch bias | 3 | 6 | 100.0 | 146.1 |
| code inverters and switch drivers | 8 | 32 | 192.0 | 343.4 |
| tune pin device and start-up | 3 | 4 | 80.0 | 116.6 |
| tune gref capacitor | 1 | 0 | 0.0 | 1296.0 |
| switch supply capacitor | 1 | 0 | 0.0 | 196.0 |
| all | 50 | 177 | 2924.6 | 6683.0 |

## Overhead

| Cell | Box (um2) | Least area of its devices (um2) | Overhead |
|---|---|---|---|
| spoilt_gm | 14836 | 6683 | 55.0 % |
| gm_core | 2769 | 1203 | 56.6 % |
| gm_regulator | 5180 | 2036 | 60.7 % |
| gm_replica | 2100 | 801 | 61.8 % |
| gm_amp | 1561 | 540 | 65.4 % |
| tune_dac | 5112 | 3359 | 34.3 % |

The block's overhead is 8153 um2 (55.0 %), against 26106 um2 (84.4 %) before; the capacitors over the tune array and the amplifier count their plates as device area although they sit above the rows. The three cells' boxes add up to 13061 um2, so the floorplan itself (the gaps between cells, the strip beside the regulator and the column right of the tune array, which holds the replica supply's filter) costs 1775 um2, and the rest lies inside the cells: a ring round each half of every cell, the wells' margins, the row gaps and the reach of each row's ties to its ring. Gate area is 19.7 % of the block.

## How the figures are made

The tables come from the built GDS: `make layouts`, then `make floorplan`, which runs `$PYTHON_EXE analysis/floorplan.py --gds build/gds/spoilt_gm.gds`. The before column is the same command on the GDS built by `make layouts` from the commit before the new floorplan (b798099). The script refuses a missing or unreadable GDS and any row cell that belongs to no device group, and its areas are held to a drawn pair and capacitor in tests/test_floorplan.py.

The block's area is also printed by `signoff run signoff/spoilt_gm.toml` as spoilt_gm.area_um2 (14836 with the tune_dac of the second review) and judged by the cell_area row.
