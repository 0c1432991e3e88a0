* ptat reference, sunk from iref

.param iref27=0.235n
bptat iref 0 i={iref27}*(temper + 273.15)/300.15
