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
op
write $run all
.endc
.end
