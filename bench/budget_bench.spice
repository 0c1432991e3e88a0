* current budget per branch, an ammeter on every terminal on vdd
.include "$header"
.include "$netlist"
.include "$root/bench/ptat.spice"
.include "$root/bench/code_register.spice"
$power_up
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
* itl1: the operating point starts from the power-up's .nodeset, and the
* devices' inner nodes, which no .nodeset reaches, take more than the
* default 100 iterations to follow; with fewer the solver fell back on gmin
* stepping and landed on a state that draws 2.3 uA (ff, code 15, -40 C).
* gminsteps, srcsteps: no stepping, which can land on another state.
* method: the power-up run, as in the whole-block benches
.options abstol=1e-15 reltol=1e-6 gmin=1e-15 rshunt=1e15 itl1=1000 itl2=1000 gminsteps=0 srcsteps=0 method=gear

.control
set num_threads=1
set filetype=ascii
op
write $run all
.endc
.end
