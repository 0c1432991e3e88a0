* library mirror bench: the 1:1:2:4:8 hv nmos mirror, outputs swept together
* 1 nA a unit from vdd into the diode-connected reference, which has one
* unit; every output is held by a 0 V ammeter from one swept source
xdut g out0 out1 out2 out3 0 mirror_11248
vsupply vdd 0 dc {vdd}
iref vdd g dc 1n
vsweep out 0 dc 0.5
vmeter0 out out0 dc 0
vmeter1 out out1 dc 0
vmeter2 out out2 dc 0
vmeter3 out out3 dc 0

.param vdd=3.3
.options abstol=1e-15 reltol=1e-6 gmin=1e-15 itl1=1000 itl2=1000

.control
set num_threads=1
dc vsweep 0.5 2.2 0.01

* weights of out0 to out3 over the reference's one unit
let err0 = abs(i(vmeter0)/(1*1n) - 1)*100
let err1 = abs(i(vmeter1)/(2*1n) - 1)*100
let err2 = abs(i(vmeter2)/(4*1n) - 1)*100
let err3 = abs(i(vmeter3)/(8*1n) - 1)*100
let out0_err_pct = vecmax(err0)
let out1_err_pct = vecmax(err1)
let out2_err_pct = vecmax(err2)
let out3_err_pct = vecmax(err3)
let ratio_err_pct = max(max(out0_err_pct, out1_err_pct), max(out2_err_pct, out3_err_pct))
let last = length(out) - 1
let i3_low_na = i(vmeter3)[0]*1e9
let i3_high_na = i(vmeter3)[last]*1e9
let out_high = out[last]
if out[0] > 0.5001 | out_high < 2.1999
  echo Error: the sweep does not run from 0.5 V to 2.2 V
  quit 1
end
echo "out0_err_pct = $&out0_err_pct"
echo "out1_err_pct = $&out1_err_pct"
echo "out2_err_pct = $&out2_err_pct"
echo "out3_err_pct = $&out3_err_pct"
echo "i3_low_na = $&i3_low_na"
echo "i3_high_na = $&i3_high_na"
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
