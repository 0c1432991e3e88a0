# Current budget

## Design

spoilt_gm draws its supply current from vdd through five kinds of device. The PMOS pass device of gm_regulator feeds rail, and with it the whole of gm_core and the wells of gm_core and gm_replica. The binary branches and the half-unit branch of tune_dac run at every code: a branch that is on is steered to cas and cascoded into rrep, where it is Itune, the current of gm_replica, and a branch that is off is steered to dump and cascoded to vss. The PMOS mirror load of gm_amp carries the amplifier's current, which its NMOS tail (gate on vcm) and the floor beside it (gate on nbias) return to vss. The reference and cascode-bias stack of tune_dac is one series stack from vdd to iref and carries the current that the PTAT source sinks, and a mirror unit beside it feeds the two NMOS diodes of ngate and nbias. The code inverters and switch drivers of tune_dac draw the current of their low-swing supply vsw, which a sink on nbias sets, and leakage. Every branch scales with iref and so with absolute temperature.

## Bench

bench/budget.py is a command bench on the extracted netlist of spoilt_gm (parasitics "c"). It copies $SIGNOFF_NETLIST, puts a 0 V source in series with every terminal on vdd of every device, and solves one operating point at mid code 8. The operating point starts from the node voltages of a power-up run (vdd ramped from 0 V in 1 ms, the state at 10 ms), since from nothing the solver can land on another state of the self-biased tune reference (*Design review*, section Rail against a supply step). The block sits in the surroundings of the loop bench, with vdd at the corner's value, iref from the PTAT model in bench/ptat.spice, the code from bench/code_register.spice and the inputs and outputs at vcm. The bulk and gate terminals are measured as well as the source and drain, because at ff, 125 C the n-well junctions carry about 0.3 nA. Parasitic capacitors carry no current at DC and are left as they are. The bench sets rshunt to 1e15 ohm, without which the operating point did not converge at sf, 27 C. Its resistor from vdd draws at most 3.6 fA, which no ammeter sees and which is far below the 0.1 % to which the branches must add up.

Each device on vdd is given the branch of the nets its channel reaches, where a search along drains and sources stops at the ports and supplies of the block.

| Branch | Devices on vdd |
|---|---|
| core | channel on rail or on the nets of gm_core (the pass device and its dummy) |
| replica | channel on the nets joined to rrep (the tune branches, their switches to cas and to dump, the cascodes into rrep and to vss, their dummies) |
| amp | channel on the nets joined to the pass gate (the mirror load, the compensation capacitor) |
| reference | channel on iref or on the stack that ends in it, and on the nets of the gate of the device that takes iref in (the mirror unit into the diodes of ngate and nbias) |
| logic | channel on a code inverter output, or on the nets joined to it (the inverters' and drivers' PMOS, the low-swing supply and the dummies on those nets) |
| other | channel wholly on vdd (dummies with every terminal on vdd) |

A device with its bulk on vdd and its channel from a branch's net to vss goes to that branch. The pass device is the PMOS from vdd to rail, and rrep is the input of gm_amp other than rail. The amplifier tail current is measured at every NMOS that runs from the amplifier's nets to vss (the source with its gate on vcm, which must be there, and the floor), and the dumped current at the PMOS that runs from a net of the replica branch to vss. The bench fails when a device on vdd reaches a net of no branch or the nets of two branches, when the pass device, the amplifier inputs, the tail or a port is missing, and when the branches and the current into vdd differ by more than 0.1 %. The current of every measured terminal is written to budget_devices.txt in the run folder.

## Results

Figures are at mid code 8 with vd = 0.

| Branch | Plan at tt, 27 C (nA) | tt, 27 C, 3.3 V (nA) | ff, 125 C, 3.6 V (nA) |
|---|---|---|---|
| core (pass device) | about 4.0 | 3.9919 | 5.2440 |
| replica (tune array) | about 2.0 | 3.6450 | 4.8141 |
| amp | about 1.0 | 1.8670 | 2.5027 |
| reference, cascode bias and pin bias | at most 0.6 | 0.4710 | 0.6455 |
| logic | | 0.4011 | 0.5739 |
| other | | 0.0006 | 0.0007 |
| Total into vdd | at most 7.6 | 10.3770 | 13.7810 |
| Amplifier tail and floor, to vss | | 1.8659 | 2.4859 |
| Dumped to vss, within the replica branch | | 1.6453 | 2.1606 |

The tune array carries 15.5 units at every code. At tt, 27 C its 3.645 nA is 15.5 times the PTAT unit current of 0.235 nA within 0.1 %, the 1.645 nA dumped is the 7 units of the branches that are off at code 8, and the 2.000 nA left for the replica is Itune, 8.5 units. The amplifier carries its tail, 0.70 Itune as before, and the floor's two units (0.47 nA). The reference carries the 0.235 nA of the PTAT source and the mirror unit into ngate's diodes as much again. The logic branch is the low-swing supply of the switch drivers, whose sink on nbias draws about 1.7 units. At tt, 27 C the total is 2.8 nA above the plan's 7.6 nA, the price of steering and of the bias of case 22 (*Design review*, section Review of the signed-off block). At ff, 125 C, 3.6 V the branches grow by about the PTAT ratio of 1.33 to 13.78 nA. This bench, like the dc bench of the supply_current row, runs on the extracted netlist, which has no junction between an n-well and the substrate. With those junctions added as the wells bench adds them, the block draws 21.03 nA at ff, 125 C, 3.6 V (supply_current_wells, `signoff sim signoff/spoilt_gm.toml wells_supply --corner ff --at temp=125`): the 13.78 nA of the branches and 7.26 nA of well leakage, 2.70 nA of it from rail through the pass device (the wells of gm_core and gm_replica) and 4.56 nA straight from vdd (the wells of tune_dac, gm_amp and the pass device), as the bench's table of wells gives them. That misses the limit of 15 nA. At ff, 125 C the core, the replica's tune current, the amplifier tail, the reference and the wells of gm_core, gm_replica, gm_amp and the pass device already add up to 14.52 nA before the tune array's own well, its logic, steering and the amplifier floor, so the row is out of reach of the present structure (*supply_current_wells, attempt 3: the tune array without its n-well*, section Analysis) and stands on signoff/pending.

The dc bench reports a supply_current of 13.78 nA at ff, 125 C, within 0.001 nA of this bench.

## Runs

Both columns come from the extracted netlist. The bench is listed in signoff/spoilt_gm.toml with stretch rows budget_core, budget_replica, budget_amp, budget_reference, budget_logic and budget_dump at -40, 27 and 125 C, so `make` (`signoff run signoff/spoilt_gm.toml`) measures them at every corner and prints them in build/signoff/spoilt_gm/spec/table.md. The two columns above are its tt, 27 C and ff, 125 C points, from `signoff sim signoff/spoilt_gm.toml budget` on the tune array of the second review; the dc bench's figure is from the signoff run of the same layout. The locked ff corner has vdd at 3.6 V. One point alone is run by `signoff sim signoff/spoilt_gm.toml budget --corner tt` or `--corner ff --at temp=125`.
