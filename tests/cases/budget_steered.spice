* spoilt_gm reduced to a few devices of each branch, with the tune array
* steered between the replica and a dump, low-swing switch drivers on vsw,
* the pin device biased from ngate and a floor beside the amplifier's tail
.subckt spoilt_gm inp inn iref code0 code1 code2 code3 outp outn vcm rail vdd
+ vss
X1 outp inn xcore_ps rail sg13_hv_pmos w=2u l=10u
X2 outn inp xcore_ps rail sg13_hv_pmos w=2u l=10u
X3 rail vcm xcore_ps rail sg13_hv_pmos w=2u l=10u
X6 xcore_ns vcm vss vss sg13_hv_nmos w=2u l=10u
X7 vdd xregulator_out rail vdd sg13_hv_pmos w=2u l=10u
X9 xregulator_xamp_d1 xregulator_xamp_d1 vdd vdd sg13_hv_pmos w=2u l=10u
X10 vdd xregulator_xamp_d1 xregulator_out vdd sg13_hv_pmos w=2u l=10u
X11 xregulator_xamp_tail rail xregulator_xamp_d1 vss sg13_hv_nmos w=2u l=10u
X12 xregulator_out rrep xregulator_xamp_tail vss sg13_hv_nmos w=2u l=10u
X13 xregulator_xamp_tail vcm vss vss sg13_hv_nmos w=2u l=10u
X40 vss nbias xregulator_xamp_tail vss sg13_hv_nmos w=2u l=10u
X15 rrep vcm xregulator_xreplica_ps rail sg13_hv_pmos w=2u l=10u
X18 xregulator_xreplica_ps vcm vss vss sg13_hv_nmos w=2u l=10u
X20 xdac_ref_inner xdac_gref vdd vdd sg13_hv_pmos w=2u l=10u
X21 xdac_gref xdac_vbc xdac_ref_inner vdd sg13_hv_pmos w=2u l=10u
X22 xdac_vbc xdac_ngate iref vss sg13_hv_nmos w=2u l=10u
X32 xdac_gref xdac_vbc xdac_vbc vdd sg13_hv_pmos w=2u l=10u
X23 vdd xdac_gref xdac_ngate vdd sg13_hv_pmos w=2u l=10u
X24 nbias xdac_ngate xdac_ngate vss sg13_hv_nmos w=2u l=10u
X25 vss nbias nbias vss sg13_hv_nmos w=2u l=10u
X26 xdac_b0 xdac_gref vdd vdd sg13_hv_pmos w=2u l=10u
X27 xdac_b0 xdac_g0 xdac_cas vdd sg13_hv_pmos w=1.9u l=4u
X28 xdac_dump xdac_h0 xdac_b0 vdd sg13_hv_pmos w=1.9u l=4u
X29 vss xdac_vbc xdac_dump vdd sg13_hv_pmos w=1.9u l=4u
X31 rrep xdac_vbc xdac_cas vdd sg13_hv_pmos w=1.3u l=1.6u
X33 vdd code0 xdac_g0 vdd sg13_hv_pmos w=2u l=3u
X34 xdac_g0 code0 xdac_vsw vss sg13_hv_nmos w=2u l=3u
X35 vdd xdac_g0 xdac_h0 vdd sg13_hv_pmos w=2u l=3u
X36 xdac_h0 xdac_g0 xdac_vsw vss sg13_hv_nmos w=2u l=3u
X37 xdac_w1 xdac_w1 vdd vdd sg13_hv_pmos w=2u l=10u
X41 xdac_vsw xdac_w1 xdac_w1 vss sg13_hv_nmos w=2u l=5u
X42 vss nbias xdac_vsw vss sg13_hv_nmos w=2u l=5u
X38 vdd vdd vdd vdd sg13_hv_pmos w=2u l=10u
C0 vdd xdac_vsw cap_cmim w=14u l=14u
.ends
