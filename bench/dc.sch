v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -700 -250 0 0 {name=Vsupply value="PWL(0 0 1m \{vdd\})" savecurrent=false}
C {lab_pin.sym} -700 -280 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -700 -220 0 1 {name=p2 lab=GND}
C {vsource.sym} 240 -250 0 0 {name=Vd value="PWL(0 0 10m 0 1.01 \{0.15*direction\})" savecurrent=false}
C {lab_pin.sym} 240 -280 0 1 {name=p20 lab=vd}
C {lab_pin.sym} 240 -220 0 1 {name=p21 lab=vd_points}
C {vsource.sym} 660 -250 0 0 {name=Vpoints value="PWL(0 0 10m 0 10.1m \{0.073*held\} 210m \{0.073*held\} 210.1m \{0.077*held\} 410m \{0.077*held\})" savecurrent=false}
C {lab_pin.sym} 660 -280 0 1 {name=p44 lab=vd_points}
C {lab_pin.sym} 660 -220 0 1 {name=p45 lab=GND}
C {code_shown.sym} -800 300 0 0 {name=MODELS only_toplevel=true value=".param vdd=3.3
.param code=8
.param direction=1
.param points=0
.param held=0
.lib cornerMOShv.lib mos_tt
.include $ROOT/bench/code_register.spice
.include $ROOT/bench/ptat.spice
.include $ROOT/bench/surroundings.spice
.include $ROOT/bench/options.spice
Bpoints points_value 0 V=points"}
C {code_shown.sym} -100 300 0 0 {name=NGSPICE only_toplevel=true value="* the block starts from its supply ramp, which settles within a few ms, and
* vd is then ramped at 0.15 V/s in one direction and, after a reset, the
* other; a dc sweep of the whole block lost convergence at single points
* and landed on wrong solutions, which a transient does not

.control
set num_threads=1
setplot const
let gm_ns = 0
let gm_flat_pct = -1
let offset_mv = 1e6
let idd_na = 0
let current_plus = 0
let current_minus = 0
let current_zero = 0
let gm_high_up = 0
let gm_low_up = 0
let gm_high_down = 0
let gm_low_down = 0
let gm_75_up = 0
let points_on = 0
let gm_high = 0
let gm_low = 0

foreach direction 1 -1
  alterparam direction=$direction
  reset
  tran 2m 0.72 uic
.include $ROOT/bench/code_check.spice
  let iout_raw = (i(Voutp) - i(Voutn))/2
  if $direction = 1
    meas tran current_at_zero find iout_raw at=10m
    meas tran supply_at_zero find i(Vsupply) at=10m
    meas tran current_step find iout_raw when v(vd)=2m
    let const.current_plus = current_step
    let const.idd_na = -supply_at_zero*1e9
    let const.current_zero = current_at_zero
  else
    meas tran current_step find iout_raw when v(vd)=-2m
    let const.current_minus = current_step
  end

  * Gm is the slope of iout over a window of 9 mV of vd (30 steps of the
  * 0.3 mV grid), so that one solver step can't set the figure; at this
  * width the narrowest peak of the hand analysis (-40 C) moves by less than
  * 0.03 points. Window j spans grid points j to j + 30, the ramp starts at
  * point 5 (10 ms) and the last window is centred on 100 mV
  linearize
  let iout = (i(Voutp) - i(Voutn))/2
  let points_in = length(iout)
  if points_in <> 361
    echo Error: the ramp has $&points_in points on its grid, not 361
    quit 1
  end
  let upper = iout[30, 360]
  let lower = iout[0, 330]
  let gm = (upper - lower)/(9e-3*$direction)*1e9
  let gm_inside = gm[5, 323]
  let const.gm_high = vecmax(gm_inside)
  let const.gm_low = vecmin(gm_inside)
  if $direction = 1
    let const.points_on = points_value[0]
    let const.gm_high_up = const.gm_high
    let const.gm_low_up = const.gm_low
    * window 240 is centred on vd = 75 mV
    let const.gm_75_up = gm[240]
  else
    let const.gm_high_down = const.gm_high
    let const.gm_low_down = const.gm_low
  end
end

setplot const
let gm_ns = (current_plus - current_minus)/4e-3*1e9
if gm_ns <= 0 | idd_na <= 0
  echo Error: no Gm or no supply current at balance
  quit 1
end
let deviations = vector(4)
let deviations[0] = abs(gm_high_up/gm_ns - 1)
let deviations[1] = abs(gm_high_down/gm_ns - 1)
let deviations[2] = abs(gm_low_up/gm_ns - 1)
let deviations[3] = abs(gm_low_down/gm_ns - 1)
let gm_flat_pct = 100*vecmax(deviations)
let gm_75_pct = 100*(gm_75_up/gm_ns - 1)

* the offset is a few mV at most, where Gm is flat, so it is taken from the
* current at balance and Gm
let offset_mv = -current_zero/gm_ns*1e12
if gm_flat_pct < 0 | abs(offset_mv) > 150
  echo Error: a dc figure was not computed
  quit 1
end
echo gm_ns = $&gm_ns
echo gm_flat_pct = $&gm_flat_pct
echo gm_75_pct = $&gm_75_pct
echo offset_mv = $&offset_mv
echo idd_na = $&idd_na

* with points = 1, Gm at 75 mV and at balance is taken again from vd held at
* fixed points 4 mV apart, each for 200 ms (50 ms left 0.1 points of
* settling at code 0), to compare with the window of the ramp
if points_on = 1
  alterparam direction=0
  alterparam held=1
  reset
  tran 0.5m 410m uic
.include $ROOT/bench/code_check.spice
  let iout = (i(Voutp) - i(Voutn))/2
  meas tran held_73 find iout at=209.9m
  meas tran held_77 find iout at=409.9m
  let gm_75_points = (held_77 - held_73)/4e-3*1e9
  let gm_75_points_pct = 100*(gm_75_points/const.gm_ns - 1)
  let gm_75_gap_pct = gm_75_points_pct - const.gm_75_pct
  echo gm_75_points_pct = $&gm_75_points_pct
  echo gm_75_gap_pct = $&gm_75_gap_pct
end
.endc"}
