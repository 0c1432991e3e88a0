v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -700 -250 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -700 -280 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -700 -220 0 1 {name=p2 lab=GND}
C {vsource.sym} 240 -250 0 0 {name=Vd value="sin(0 100m 10)" savecurrent=false}
C {lab_pin.sym} 240 -280 0 1 {name=p20 lab=vd}
C {lab_pin.sym} 240 -220 0 1 {name=p21 lab=GND}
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
let cm_ratio_pct = -1
let cm_second_na = 0
let diff_first_na = 0
let samples = 0

* at 10 Hz the second harmonic stays far below the rail loop's unity gain (about 500 Hz at
* code 0, 7.7 kHz at mid code), so the rail holds as it does at dc
tran 100u 500m 0 100u
linearize
let const.samples = length(time)

* dft of the last four whole periods after one to settle, the common-mode current
* (i(Voutp) + i(Voutn))/2 at 20 Hz over the differential (i(Voutp) - i(Voutn))/2 at 10 Hz.
* A rectangular window is exact here because the record holds whole periods.
let first = 1000
let last = 4999
let t = time[first, last]
let cm = (i(Voutp)[first, last] + i(Voutn)[first, last])/2
let diff = (i(Voutp)[first, last] - i(Voutn)[first, last])/2
let phase = 2*pi*10*t
let cm_second = 2*sqrt(mean(cm*cos(2*phase))^2 + mean(cm*sin(2*phase))^2)
let diff_first = 2*sqrt(mean(diff*cos(phase))^2 + mean(diff*sin(phase))^2)
let const.cm_second_na = cm_second*1e9
let const.diff_first_na = diff_first*1e9
let const.cm_ratio_pct = 100*cm_second/diff_first
setplot const

if samples = 5001 & diff_first_na > 0.1 & cm_ratio_pct >= 0 & cm_ratio_pct < 100
  echo diff_first_na = $&diff_first_na
  echo cm_second_na = $&cm_second_na
  echo cm_ratio_pct = $&cm_ratio_pct
else
  echo Error: no Fourier figure
  quit 1
end
.endc"}
