* stand-in for the extracted spoilt_gm: Gm of 50 nS at 27 C falling by 0.1 %
* a kelvin, rail and vcm held at 1 V, pmos bodies on rail and vdd
.subckt spoilt_gm inp inn iref code0 code1 code2 code3 outp outn vcm rail vdd vss
X1 rail rail rail rail sg13_hv_pmos w=2u l=10u
X2 vdd vdd vdd vdd sg13_hv_pmos w=2u l=10u
Vrail rail vss 1
Vvcm vcm vss 1
Boutp outp vss i=-50n*(1 - 1m*(temper - 27))*(v(inp) - v(inn))
Boutn outn vss i=50n*(1 - 1m*(temper - 27))*(v(inp) - v(inn))
Riref vdd iref 1g
Rcode0 code0 vss 1g
Rcode1 code1 vss 1g
Rcode2 code2 vss 1g
Rcode3 code3 vss 1g
.ends
