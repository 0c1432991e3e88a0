v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -700 -250 0 0 {name=Vsupply value="PWL(0 0 1m \{vdd\})" savecurrent=false}
C {lab_pin.sym} -700 -280 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -700 -220 0 1 {name=p2 lab=GND}
C {vsource.sym} 240 -250 0 0 {name=Vd value=10m savecurrent=false}
C {lab_pin.sym} 240 -280 0 1 {name=p20 lab=vd}
C {lab_pin.sym} 240 -220 0 1 {name=p21 lab=GND}
C {code_shown.sym} -800 300 0 0 {name=MODELS only_toplevel=true value=".param vdd=3.3
.lib cornerMOShv.lib mos_tt
.include $ROOT/bench/code_steps.spice
.include $ROOT/bench/ptat.spice
.include $ROOT/bench/surroundings.spice
.include $ROOT/bench/options.spice

* the change from 7 to 0 at 40 ms sets up the change from 0 to 15 and is
* not measured. bench/code_step_post.py wants windows of 10 ms or more, in
* whose second half Gm keeps within 1 % of its last value
xcode code0 code1 code2 code3 code_value vdd code_steps start=7 at1=20m to1=8 at2=30m to2=7
+ at3=40m to3=0 at4=55m to4=15 at5=65m to5=0 edge=100n"}
C {code_shown.sym} -100 300 0 0 {name=NGSPICE only_toplevel=true value="* a largest step of 20 us kept the settling times within 6 us of those
* taken with 5 us (tt, 27 C), where 50 us moved them by up to 24 us, 1.2 %
* of the 2 ms limit; at each code edge the solver takes steps of
* nanoseconds on its own

.control
set num_threads=1
tran 2u 80m 0 20u uic
.include $ROOT/bench/code_check.spice

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata code_step.dat v(vdd) v(code_value) v(code0) v(code1) v(code2) v(code3) v(vd) i(Voutp) i(Voutn)
.endc"}
