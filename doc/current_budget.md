# Current budget

## Design

spoilt_gm draws its supply current from vdd through five kinds of device. The PMOS pass device of gm_regulator feeds rail, and with it the whole of gm_core. The binary branches and the half-unit branch of tune_dac join at cas and are cascoded into rrep, so they carry Itune, which is the current of gm_replica. The PMOS mirror load of gm_amp carries the amplifier's current, which its NMOS tail (gate on vcm) returns to vss. The reference and cascode-bias stack of tune_dac is one series stack from vdd to iref and carries the current that the PTAT source sinks. The code inverters of tune_dac draw only leakage. Every branch except the inverters scales with iref and so with absolute temperature.

## Bench

bench/budget.py is a command bench on the extracted netlist of spoilt_gm (parasitics "c"). It copies $SIGNOFF_NETLIST, puts a 0 V source in series with every terminal on vdd of every device, and solves one operating point at mid code 8. The operating point starts from the node voltages of a power-up run (vdd ramped from 0 V in 1 ms, the state at 10 ms), since from nothing the solver can land on another state of the self-biased tune reference (*Design review*, section Rail against a supply step). The block sits in the surroundings of the loop bench, with vdd at the corner's value, iref from the PTAT model in bench/ptat.spice, the code from bench/code_register.spice and the inputs and outputs at vcm. The bulk and gate terminals are measured as well as the source and drain, because at ff, 125 C the n-well junctions carry about 0.3 nA. Parasitic capacitors carry no current at DC and are left as they are. The bench sets rshunt to 1e15 ohm, without which the operating point did not converge at sf, 27 C. Its resistor from vdd draws at most 3.6 fA, which no ammeter sees and which is far below the 0.1 % to which the branches must add up.

Each device on vdd is given the branch of the nets its channel reaches, where a search along drains and sources stops at the ports and supplies of the block.

| Branch | Devices on vdd |
|---|---|
| core | channel on rail or on the nets of gm_core (the pass device and its dummy) |
| replica | channel on the nets joined to rrep (the tune branches, the cascode into rrep, their dummies) |
| amp | channel on the nets joined to the pass gate (the mirror load, the compensation capacitor) |
| reference | channel on iref or on the stack that ends in it |
| logic | channel on a code inverter output (the inverters' PMOS and the dummies on those nets) |
| other | channel wholly on vdd (dummies with every terminal on vdd) |

The pass device is the PMOS from vdd to rail, and rrep is the input of gm_amp other than rail. The amplifier tail current is measured at the drain of the NMOS with its gate on vcm that runs from the amplifier's nets to vss. The bench fails when a device on vdd reaches a net of no branch or the nets of two branches, when the pass device, the amplifier inputs, the tail or a port is missing, and when the branches and the current into vdd differ by more than 0.1 %. The current of every measured terminal is written to budget_devices.txt in the run folder.

## Results

Figures are at mid code 8 with vd = 0.

| Branch | Plan at tt, 27 C (nA) | tt, 27 C, 3.3 V (nA) | ff, 125 C, 3.6 V (nA) |
|---|---|---|---|
| core (pass device) | about 4.0 | 3.9931 | 5.2585 |
| replica (Itune) | about 2.0 | 1.9994 | 2.6425 |
| amp | about 1.0 | 1.3948 | 1.8533 |
| reference and cascode bias | at most 0.6 | 0.2351 | 0.3220 |
| logic | | 0.0007 | 0.1207 |
| other | | 0.0008 | 0.0008 |
| Total into vdd | at most 7.6 | 7.6239 | 10.1978 |
| Amplifier tail, to vss | | 1.3940 | 1.8407 |

At tt, 27 C the total is 0.024 nA above the plan's 7.6 nA. The core, replica and reference branches sit at their planned values, and the excess is in gm_amp, whose tail draws 0.70 Itune instead of Itune/2. At ff, 125 C, 3.6 V the branches fed from iref grow by about the PTAT ratio of 1.33, and leakage adds 0.12 nA in the code inverters. The reference carries 0.3220 nA, 3.2 % above the PTAT source's 0.3119 nA: the start-up NMOS of tune_dac, from the cascode-bias node to vss with its gate held at vss, leaks that much out of the reference stack when hot, and the tune current follows it. The replica carries 2.6425 nA, 0.2 % below 8.5 units of the PTAT unit current (2.649 nA), and the core 5.259 nA. The total of 10.20 nA leaves 4.8 nA to the limit of 15 nA.

The dc bench reports a supply_current of 7.623 nA at tt, 27 C and 10.197 nA at ff, 125 C, within 0.001 nA of this bench.

## Runs

Both columns come from the extracted netlist. The bench is listed in signoff/spoilt_gm.toml with stretch rows budget_core, budget_replica, budget_amp, budget_reference and budget_logic at -40, 27 and 125 C, so `make` (`signoff run signoff/spoilt_gm.toml`) measures them at every corner and prints them in build/signoff/spoilt_gm/spec/table.md. The two columns above are its tt, 27 C and ff, 125 C points, from `signoff sim signoff/spoilt_gm.toml loop budget --samples 0` on the tune array with narrow switches; the dc bench's figures are from the signoff run of the same layout. The locked ff corner has vdd at 3.6 V. One point alone is run by `signoff sim signoff/spoilt_gm.toml budget --corner tt` or `--corner ff --at temp=125`.
