* schematic of the wells test layouts: the well of wells_core is on its port
* supply, which is rail at the top, and wells_dac has a well on vdd and a
* pmos on its own net nw
.subckt spoilt_gm inp inn iref code0 code1 code2 code3 outp outn vcm rail vdd vss
xcore rail vss wells_core
xdac vdd vss wells_dac
.ends

.subckt wells_core supply vss
XM1 supply supply supply supply sg13_hv_pmos w=2u l=10u ng=1 m=1
.ends

.subckt wells_dac vdd vss
XM2 vdd vdd vdd vdd sg13_hv_pmos w=2u l=10u ng=1 m=1
XM3 nw vdd nw nw sg13_hv_pmos w=2u l=10u ng=1 m=1
.ends
