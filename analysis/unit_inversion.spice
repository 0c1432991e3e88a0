* sg13_hv_nmos and sg13_hv_pmos unit from weak into moderate inversion
.lib cornerMOShv.lib mos_tt
.temp 27

* nmos unit, bulk at ground
Vgate gate 0 0.45
Vsource source 0 0
Vdrain_n drain_n 0 0.5
Xn drain_n gate source 0 sg13_hv_nmos w=2u l=10u ng=1

* pmos unit with every terminal mirrored about its bulk
Egate_p gate_p 0 gate 0 -1
Esource_p source_p 0 source 0 -1
Edrain_p drain_mirror 0 drain_n 0 -1
Vdrain_p drain_p drain_mirror 0
Xp drain_p gate_p source_p 0 sg13_hv_pmos w=2u l=10u ng=1

.options abstol=1e-17 reltol=1e-7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

dc Vdrain_n 2m 600m 2m Vgate 0 1.2 5m
wrdata drain.txt v(gate) i(Vdrain_n) i(Vdrain_p)

alter Vdrain_n dc = 0.5
dc Vsource 0 20m 1m Vgate 0 1.2 5m
wrdata source.txt v(gate) i(Vdrain_n) i(Vdrain_p)

quit 0
.endc
.end
