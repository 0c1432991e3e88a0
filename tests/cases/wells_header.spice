* stand-in for the signoff header at 125 C: the kit's diodes, included by the
* test from PDK_ROOT, and every mos a 1 G resistor from drain to source
.temp 125
.param vdd=3.3
.subckt sg13_hv_pmos d g s b w=1u l=1u
rchannel d s 1g
.ends
