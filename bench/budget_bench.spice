* current budget per branch, an ammeter on every terminal on vdd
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

* the default gmin of 1 pS across every junction is comparable with the
* nanoamp bias currents and moves the operating point. rshunt is needed for
* the operating point to converge at sf, 27 C; its resistor on vdd draws at
* most 3.6 fA that no ammeter sees, far below the 0.1 % sum check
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
write $run all
.endc
.end
