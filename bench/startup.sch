v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -700 -250 0 0 {name=Vsupply value="PWL(0 0 1m \{vdd\})" savecurrent=false}
C {lab_pin.sym} -700 -280 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -700 -220 0 1 {name=p2 lab=GND}
C {vsource.sym} 240 -250 0 0 {name=Vd value=0 savecurrent=false}
C {lab_pin.sym} 240 -280 0 1 {name=p20 lab=vd}
C {lab_pin.sym} 240 -220 0 1 {name=p21 lab=GND}
C {code_shown.sym} -800 300 0 0 {name=MODELS only_toplevel=true value=".param vdd=3.3
.lib cornerMOShv.lib mos_tt
.include $ROOT/bench/code_register.spice
.include $ROOT/bench/ptat.spice
.include $ROOT/bench/surroundings.spice
.include $ROOT/bench/options.spice
* the 100 ms start-up transient keeps reltol at 1e-4 and a larger step
* iteration count: pre-layout start-up runs at reltol 1e-6 stopped on
* timestep too small at -40 C (finding 8 of the plan's review)
.options reltol=1e-4 itl4=100
* the code is set by each row of the specification, so the deck does not
* define it"}
C {code_shown.sym} -100 300 0 0 {name=NGSPICE only_toplevel=true value="
.control
set num_threads=1
tran 20u 100m

let final = v(rail)[length(v(rail)) - 1]
let error = abs(v(rail)/final - 1)
let late = vecmax(error[length(error) - 200, length(error) - 1])
if final <= 0 | late > 0.01
  echo Error: the rail has not settled within 100 ms
  quit 1
end
meas tran settle when error=0.01 cross=LAST
let settle_ms = settle*1e3

.include $ROOT/bench/code_check.spice
echo settle_ms = $&settle_ms
.endc"}
