* two kit mim branches with couplings that are no part of either branch
.subckt cmim_known b0 t b1
XC0 t b0 cap_cmim w=10u l=10u m=1
XC1 t b1 cap_cmim w=10u l=10u m=2
C2 b0 b1 50f
C3 t 0 80f
C4 b1 0 30f
.ends
