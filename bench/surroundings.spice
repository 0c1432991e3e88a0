* spoilt_gm in the surroundings that the whole-block benches share: vd about
* incm, which sits cm_offset above vcm, the outputs held at vcm, and 1 pF on
* iref and on each code pin for the pins of the blocks that drive them
.param cm_offset=0
xdut inp inn iref code0 code1 code2 code3 outp outn vcm rail vdd 0 spoilt_gm
ecm cm 0 vcm 0 1
vincm incm cm {cm_offset}
einp inp incm vd 0 0.5
einn inn incm vd 0 -0.5
voutp outp cm 0
voutn outn cm 0
ciref iref 0 1p
ccode0 code0 0 1p
ccode1 code1 0 1p
ccode2 code2 0 1p
ccode3 code3 0 1p
