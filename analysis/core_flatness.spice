* extracted gm_core on a servoed rail, Gm against vd
.lib cornerMOShv.lib mos_tt
.temp 27
.include gm_core.spice

.param core=4n

* a second gm_core, diode-connected and fed the core current, sets rail and vcm
Vsupply vdd 0 3.3
Irep vdd rrep {core}
Xservo common common common common common rrep 0 gm_core
Erail rail 0 rrep 0 1
Ecm vcm 0 common 0 1

Vd vd 0 0
Einp inp vcm vd 0 0.5
Einn inn vcm vd 0 -0.5
Xdut inp inn outp outn vcm rail 0 gm_core
Voutp outp vcm 0
Voutn outn vcm 0

.options abstol=1e-16 reltol=1e-7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc Vd -150m 150m 0.5m
wrdata sweep.txt i(Voutp) i(Voutn) v(rail) v(vcm) v(xdut.ns) v(xdut.ps)
quit 0
.endc
.end
