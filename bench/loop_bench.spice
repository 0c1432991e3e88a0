* rail loop gain by Tian's probe between the amplifier output and the pass gate
.include "$header"
.include "$netlist"
.include "$root/bench/ptat.spice"
.include "$root/bench/code_register.spice"
.param code=$code

vsupply vdd 0 {vdd}
$instance

* inputs and outputs at vcm
einp inp 0 vcm 0 1
einn inn 0 vcm 0 1
eout out_hold 0 vcm 0 1
voutp outp out_hold 0
voutn outn out_hold 0

* probe
vprobe $amp $gate dc 0 ac 1
iprobe 0 $amp dc 0 ac 0

* the default gmin of 1 pS across every junction is comparable with the
* nanoamp bias currents and moves the operating point
.options abstol=1e-15 reltol=1e-6 gmin=1e-15 rshunt=1e15

.control
set num_threads=1
set filetype=ascii
* the operating point is the end of a 10 ms transient from all nodes at 0 V
* with the supplies on, as the block starts; the solver's own first steps
* can land on a state of the self-biased tune reference in which the rail
* does not follow the replica (tt, code 0, -40 C: rail 0.78 V, replica
* 1.41 V), and 10 ms is the time by which the dc bench has the block settled
optran 0 0 0 20u 10m 0
op
ac dec $points $start $stop
write $voltage_run v($amp) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec $points $start $stop
write $current_run v($amp) i(vprobe)
.endc
.end
