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
C {code_shown.sym} -100 300 0 0 {name=NGSPICE only_toplevel=true value="* the input common mode is moved by cm_offset from vcm, with the outputs
* still held at vcm; each point starts the block from its supply ramp and
* takes Gm from vd steps of +2 mV and -2 mV once it has settled

.control
set num_threads=1
setplot const
let offsets = vector(3)
let offsets[0] = -0.03
let offsets[1] = 0
let offsets[2] = 0.03
let gm_at = vector(3)
let common_at = vector(3)

let k = 0
foreach offset -0.03 0 0.03
  alterparam cm_offset=$offset
  reset
  tran 0.2m 18m uic
.include $ROOT/bench/code_check.spice
  let iout = (i(Voutp) - i(Voutn))/2
  let icommon = (i(Voutp) + i(Voutn))/2
  meas tran current_plus find iout at=13.9m
  meas tran current_minus find iout at=17.9m
  meas tran common_zero find icommon at=9.9m
  let const.gm_at[const.k] = (current_plus - current_minus)/4e-3*1e9
  let const.common_at[const.k] = common_zero
  let const.k = const.k + 1
end

setplot const
if k <> 3 | gm_at[1] <= 0 | gm_at[0] <= 0 | gm_at[2] <= 0
  echo Error: no Gm at some input common mode
  quit 1
end
let shifts = vector(2)
let shifts[0] = abs(gm_at[0]/gm_at[1] - 1)
let shifts[1] = abs(gm_at[2]/gm_at[1] - 1)
let gm_shift_pct = 100*vecmax(shifts)
let gcm_ns = (common_at[2] - common_at[0])/0.06*1e9
let gm_low_ns = gm_at[0]
let gm_vcm_ns = gm_at[1]
let gm_high_ns = gm_at[2]
echo gm_low_ns = $&gm_low_ns
echo gm_vcm_ns = $&gm_vcm_ns
echo gm_high_ns = $&gm_high_ns
echo gm_shift_pct = $&gm_shift_pct
echo gcm_ns = $&gcm_ns
.endc"}
