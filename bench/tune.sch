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
let gm_max = 0
let gm_min = 1e9
let failed = 0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  tran 0.2m 18m uic
  let iout = (i(Voutp) - i(Voutn))/2
  meas tran current_plus find iout at=13.9m
  meas tran current_minus find iout at=17.9m
  meas tran supply find i(Vsupply) at=9.9m
  let gm_code = (current_plus - current_minus)/4e-3*1e9
  let idd_code = -supply*1e9
  echo gm_$code = $&gm_code
  echo idd_$code = $&idd_code
  if gm_code <= 0
    let const.failed = 1
  end
  if gm_code > const.gm_max
    let const.gm_max = gm_code
  end
  if gm_code < const.gm_min
    let const.gm_min = gm_code
  end
end

setplot const
if failed = 1 | gm_min <= 0
  echo Error: a code gave no Gm
  quit 1
end
let ratio = gm_max/gm_min
echo ratio = $&ratio
.endc"}
