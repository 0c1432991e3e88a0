* spoilt_gm behavioural model with the defaults of veriloga/spoilt_gm.va

.model spoilt_gm_defaults spoilt_gm

.subckt spoilt_gm inp inn iref code0 code1 code2 code3 outp outn vcm rail vdd vss
Nmodel inp inn iref code0 code1 code2 code3 outp outn vcm rail vdd vss spoilt_gm_defaults
.ends
