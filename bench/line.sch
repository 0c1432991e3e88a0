v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -700 -250 0 0 {name=Vsupply value="PWL(0 0 1m \{vdd\} 20m \{vdd\} 20.01m \{vdd+0.9*step\})" savecurrent=false}
C {lab_pin.sym} -700 -280 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -700 -220 0 1 {name=p2 lab=GND}
C {vsource.sym} 240 -250 0 0 {name=Vd value="PWL(0 0 10m 0 10.1m \{2m*(1-step)\} 14m \{2m*(1-step)\} 14.1m \{-2m*(1-step)\} 18m \{-2m*(1-step)\})" savecurrent=false}
C {lab_pin.sym} 240 -280 0 1 {name=p20 lab=vd}
C {lab_pin.sym} 240 -220 0 1 {name=p21 lab=GND}
C {code_shown.sym} -800 300 0 0 {name=MODELS only_toplevel=true value=".param vdd=3.3
.param code=8
.lib cornerMOShv.lib mos_tt
.include $ROOT/bench/code_register.spice
.include $ROOT/bench/ptat.spice
.include $ROOT/bench/surroundings.spice
.include $ROOT/bench/options.spice
.param step=0"}
C {code_shown.sym} -100 300 0 0 {name=NGSPICE only_toplevel=true value="* each point starts the block from its supply ramp and takes Gm from vd
* steps of +2 mV and -2 mV once it has settled; a dc analysis from scratch
* at each point lost convergence now and then and landed on wrong solutions

.control
set num_threads=1
setplot const
let gm_low = 1e9
let gm_high = 0
let gm_nominal = 0
let failed = 0

foreach supply 2.7 2.85 3.0 3.15 3.3 3.45 3.6
  alterparam vdd=$supply
  alterparam step=0
  reset
  tran 0.2m 18m uic
.include $ROOT/bench/code_check.spice
  let iout = (i(Voutp) - i(Voutn))/2
  meas tran current_plus find iout at=13.9m
  meas tran current_minus find iout at=17.9m
  let gm_supply = (current_plus - current_minus)/4e-3*1e9
  echo gm at $supply V = $&gm_supply
  if gm_supply <= 0
    let const.failed = 1
  end
  if gm_supply < const.gm_low
    let const.gm_low = gm_supply
  end
  if gm_supply > const.gm_high
    let const.gm_high = gm_supply
  end
  if $supply = 3.3
    let const.gm_nominal = gm_supply
  end
end

setplot const
if failed = 1 | gm_nominal <= 0
  echo Error: no Gm at some supply
  quit 1
end
let gm_span_pct = 100*(gm_high - gm_low)/gm_nominal
echo gm_span_pct = $&gm_span_pct

* supply step from 2.7 V to 3.6 V at 20 ms, with vd held at 0
alterparam vdd=2.7
alterparam step=1
reset
tran 20u 40m uic
.include $ROOT/bench/code_check.spice
meas tran rail_before find v(rail) at=19.9m
let excursion = abs(v(rail) - rail_before)
meas tran step_v max excursion from=20m to=40m
if rail_before <= 0
  echo Error: no rail before the step
  quit 1
end
let step_mv = step_v*1e3
echo step_mv = $&step_mv
.endc"}
