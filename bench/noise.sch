v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -700 -250 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -700 -280 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -700 -220 0 1 {name=p2 lab=GND}
C {vsource.sym} 240 -250 0 0 {name=Vd value="0 ac 1" savecurrent=false}
C {lab_pin.sym} 240 -280 0 1 {name=p20 lab=vd}
C {lab_pin.sym} 240 -220 0 1 {name=p21 lab=GND}
T {Hp and Hn add no noise of their own} 300 170 0 0 0.3 0.3 {}
C {ccvs.sym} 400 0 0 0 {name=Hp vnam=Voutp value=0.5G}
C {lab_pin.sym} 400 -30 0 1 {name=p44 lab=sense}
C {lab_pin.sym} 400 30 0 1 {name=p45 lab=sense_half}
C {ccvs.sym} 400 100 0 0 {name=Hn vnam=Voutn value=-0.5G}
C {lab_pin.sym} 400 70 0 1 {name=p46 lab=sense_half}
C {lab_pin.sym} 400 130 0 1 {name=p47 lab=GND}
C {code_shown.sym} -800 300 0 0 {name=MODELS only_toplevel=true value=".param vdd=3.3
.param code=8
.lib cornerMOShv.lib mos_tt
.include $ROOT/bench/code_register.spice
.include $ROOT/bench/ptat.spice
.include $ROOT/bench/surroundings.spice
.include $ROOT/bench/options.spice"}
C {code_shown.sym} -100 300 0 0 {name=NGSPICE only_toplevel=true value="
.control
set num_threads=1
setplot const
let gm_ns = 0
let idd_na = 0
let vin_density_nv = 0
let density_hz = 0
let vin_uvrms = 0

* gm and supply current at balance
dc Vd -1m 1m 1m
let iout = (i(Voutp) - i(Voutn))/2
let const.gm_ns = (iout[2] - iout[0])/2e-3*1e9
let const.idd_na = -i(Vsupply)[1]*1e9

* Hp and Hn make v(sense) the floating-load current (i(Voutp) - i(Voutn))/2 at 1 V/nA, so
* inoise is the noise of vd. The 1/f corner is near 40 Hz at tt, which leaves the 1 kHz
* density within 2 % of the white floor.
noise v(sense) Vd dec 50 1 1k
setplot noise1
let last = length(frequency) - 1
let const.density_hz = frequency[last]
let const.vin_density_nv = inoise_spectrum[last]*1e9
setplot noise2
let const.vin_uvrms = inoise_total*1e6
setplot const

if gm_ns > 0 & vin_density_nv > 0 & vin_uvrms > 0 & vin_uvrms < 1e6 & abs(density_hz - 1000) < 1
  echo gm_ns = $&gm_ns
  echo idd_na = $&idd_na
  echo vin_density_nv = $&vin_density_nv
  echo vin_uvrms = $&vin_uvrms
else
  echo Error: a noise figure was not computed
  quit 1
end
.endc"}
