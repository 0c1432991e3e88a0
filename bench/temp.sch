v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -700 -250 0 0 {name=Vsupply value="PWL(0 0 1m \{vdd\})" savecurrent=false}
C {lab_pin.sym} -700 -280 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -700 -220 0 1 {name=p2 lab=GND}
C {vsource.sym} 240 -250 0 0 {name=Vd value="PWL(0 0 10m 0 10.1m 2m 14m 2m 14.1m -2m 18m -2m)" savecurrent=false}
C {lab_pin.sym} 240 -280 0 1 {name=p20 lab=vd}
C {lab_pin.sym} 240 -220 0 1 {name=p21 lab=GND}
C {code_shown.sym} -800 300 0 0 {name=MODELS only_toplevel=true value=".param vdd=3.3
.param code=8
.lib cornerMOShv.lib mos_tt
.include $ROOT/bench/code_register.spice
.include $ROOT/bench/ptat.spice
.include $ROOT/bench/surroundings.spice
.include $ROOT/bench/options.spice"}
C {code_shown.sym} -100 300 0 0 {name=NGSPICE only_toplevel=true value="* each point starts the block from its supply ramp and takes Gm from vd
* steps of +2 mV and -2 mV once it has settled; a dc analysis from scratch
* at each point lost convergence now and then and landed on wrong solutions

.control
set num_threads=1
setplot const
let gm_run = 0
let gm_27 = 0
tran 0.2m 18m uic
.include $ROOT/bench/code_check.spice
.include $ROOT/bench/gm_steps.spice
let const.gm_run = gm_step

* the same block at 27 C: option temp re-evaluates the models and the
* ptat source
option temp=27
tran 0.2m 18m uic
.include $ROOT/bench/code_check.spice
.include $ROOT/bench/gm_steps.spice
let const.gm_27 = gm_step
setplot const

if gm_run <= 0 | gm_27 <= 0
  echo Error: no Gm
  quit 1
end
let gm_drift_pct = 100*abs(gm_run/gm_27 - 1)
echo gm_run_ns = $&gm_run
echo gm_27_ns = $&gm_27
echo gm_drift_pct = $&gm_drift_pct
.endc"}
