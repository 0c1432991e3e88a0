v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -700 -250 0 0 {name=Vsupply value="PWL(0 0 1m \{vdd\})" savecurrent=false}
C {lab_pin.sym} -700 -280 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -700 -220 0 1 {name=p2 lab=GND}
C {spoilt_gm.sym} -200 -100 0 0 {name=xdut}
C {lab_pin.sym} -300 -160 0 0 {name=p3 lab=inp}
C {lab_pin.sym} -300 -140 0 0 {name=p4 lab=inn}
C {lab_pin.sym} -300 -120 0 0 {name=p5 lab=iref}
C {lab_pin.sym} -300 -100 0 0 {name=p6 lab=code0}
C {lab_pin.sym} -300 -80 0 0 {name=p7 lab=code1}
C {lab_pin.sym} -300 -60 0 0 {name=p8 lab=code2}
C {lab_pin.sym} -300 -40 0 0 {name=p9 lab=code3}
C {lab_pin.sym} -100 -160 0 1 {name=p10 lab=outp}
C {lab_pin.sym} -100 -140 0 1 {name=p11 lab=outn}
C {lab_pin.sym} -100 -120 0 1 {name=p12 lab=vcm}
C {lab_pin.sym} -100 -100 0 1 {name=p13 lab=rail}
C {lab_pin.sym} -240 -210 0 1 {name=p14 lab=vdd}
C {lab_pin.sym} -240 10 0 1 {name=p15 lab=GND}
C {vcvs.sym} 100 -250 0 0 {name=Ecm value=1}
C {lab_pin.sym} 100 -280 0 1 {name=p16 lab=cm}
C {lab_pin.sym} 100 -220 0 1 {name=p17 lab=GND}
C {lab_pin.sym} 60 -270 0 0 {name=p18 lab=vcm}
C {lab_pin.sym} 60 -230 0 0 {name=p19 lab=GND}
C {vsource.sym} 240 -250 0 0 {name=Vd value="PWL(0 0 10m 0 10.1m 2m 14m 2m 14.1m -2m 18m -2m)" savecurrent=false}
C {lab_pin.sym} 240 -280 0 1 {name=p20 lab=vd}
C {lab_pin.sym} 240 -220 0 1 {name=p21 lab=GND}
C {vcvs.sym} 380 -250 0 0 {name=Einp value=0.5}
C {lab_pin.sym} 380 -280 0 1 {name=p22 lab=inp}
C {lab_pin.sym} 380 -220 0 1 {name=p23 lab=incm}
C {lab_pin.sym} 340 -270 0 0 {name=p24 lab=vd}
C {lab_pin.sym} 340 -230 0 0 {name=p25 lab=GND}
C {vcvs.sym} 520 -250 0 0 {name=Einn value=-0.5}
C {lab_pin.sym} 520 -280 0 1 {name=p26 lab=inn}
C {lab_pin.sym} 520 -220 0 1 {name=p27 lab=incm}
C {lab_pin.sym} 480 -270 0 0 {name=p28 lab=vd}
C {lab_pin.sym} 480 -230 0 0 {name=p29 lab=GND}
C {vsource.sym} 660 -250 0 0 {name=Vincm value="\{cm_offset\}" savecurrent=false}
C {lab_pin.sym} 660 -280 0 1 {name=p44 lab=incm}
C {lab_pin.sym} 660 -220 0 1 {name=p45 lab=cm}
C {vsource.sym} 100 0 0 0 {name=Voutp value=0 savecurrent=false}
C {lab_pin.sym} 100 -30 0 1 {name=p30 lab=outp}
C {lab_pin.sym} 100 30 0 1 {name=p31 lab=cm}
C {vsource.sym} 220 0 0 0 {name=Voutn value=0 savecurrent=false}
C {lab_pin.sym} 220 -30 0 1 {name=p32 lab=outn}
C {lab_pin.sym} 220 30 0 1 {name=p33 lab=cm}
T {iref and the code pins come from the includes below, so each carries 1 pF for a second pin} -800 80 0 0 0.3 0.3 {}
C {capa.sym} -700 200 0 0 {name=Ciref m=1 value=1p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -700 170 0 1 {name=p34 lab=iref}
C {lab_pin.sym} -700 230 0 1 {name=p35 lab=GND}
C {capa.sym} -600 200 0 0 {name=Ccode0 m=1 value=1p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -600 170 0 1 {name=p36 lab=code0}
C {lab_pin.sym} -600 230 0 1 {name=p37 lab=GND}
C {capa.sym} -520 200 0 0 {name=Ccode1 m=1 value=1p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -520 170 0 1 {name=p38 lab=code1}
C {lab_pin.sym} -520 230 0 1 {name=p39 lab=GND}
C {capa.sym} -440 200 0 0 {name=Ccode2 m=1 value=1p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -440 170 0 1 {name=p40 lab=code2}
C {lab_pin.sym} -440 230 0 1 {name=p41 lab=GND}
C {capa.sym} -360 200 0 0 {name=Ccode3 m=1 value=1p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -360 170 0 1 {name=p42 lab=code3}
C {lab_pin.sym} -360 230 0 1 {name=p43 lab=GND}
C {code_shown.sym} -800 300 0 0 {name=MODELS only_toplevel=true value=".param vdd=3.3
.param code=8
.param cm_offset=0
.lib cornerMOShv.lib mos_tt
.include $ROOT/bench/code_register.spice
.include $ROOT/bench/ptat.spice"}
C {code_shown.sym} -100 300 0 0 {name=NGSPICE only_toplevel=true value="* the input common mode is moved by cm_offset from vcm, with the outputs
* still held at vcm; each point starts the block from its supply ramp and
* takes Gm from vd steps of +2 mV and -2 mV once it has settled
.options abstol=1e-14 reltol=1e-6 gmin=1e-15 rshunt=1e15 itl1=1000 itl2=1000 method=gear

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
