* ptat reference, sunk from iref by an NMOS output in weak inversion: its
* current is iref27 (T + 273.15)/300.15 times 1 - exp(-V/Vt), V the pin's
* voltage above vss (none below it) and Vt = kT/q, so that a block whose
* pin falls to vss gets no current from it

.param iref27=0.235n
bptat iref 0 i={iref27}*(temper + 273.15)/300.15*(1 - exp(-max(v(iref), 0)/(8.617333e-5*(temper + 273.15))))
