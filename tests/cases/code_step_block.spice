* spoilt_gm stand-in with Gm = 5 nS (code + 1), the code read from the pins against vdd;
* after a step from G1 to G2, Gm is G2 + 4 (G2 - G1) exp(-t/0.5 ms), in nS on the node gm
.subckt spoilt_gm inp inn iref code0 code1 code2 code3 outp outn vcm rail vdd vss
bcode code vss v=(v(code0, vss) + 2*v(code1, vss) + 4*v(code2, vss) + 8*v(code3, vss))/max(v(vdd, vss), 0.1)
btarget target vss v=5*(v(code, vss) + 1)
rlag target lag 500meg
clag lag vss 1p
bgm gm vss v=v(lag, vss) + 5*(v(target, vss) - v(lag, vss))
boutp vss outp i=1e-9*v(gm, vss)*v(inp, inn)
boutn vss outn i=-1e-9*v(gm, vss)*v(inp, inn)
vvcm vcm vss 1.2
vrail rail vss 1.2
viref iref vss 0.4
.ends spoilt_gm
