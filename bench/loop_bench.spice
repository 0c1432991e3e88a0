* rail loop gain by Tian's probe between the amplifier output and the pass gate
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

* probe
vprobe $amp $gate dc 0 ac 1
iprobe 0 $amp dc 0 ac 0

* the default gmin of 1 pS across every junction is comparable with the
* nanoamp bias currents and moves the operating point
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
write $op_run all
ac dec $points $start $stop
write $voltage_run v($amp) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec $points $start $stop
write $current_run v($amp) i(vprobe)
.endc
.end
