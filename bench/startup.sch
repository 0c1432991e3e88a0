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
C {vsource.sym} 240 -250 0 0 {name=Vd value=0 savecurrent=false}
C {lab_pin.sym} 240 -280 0 1 {name=p20 lab=vd}
C {lab_pin.sym} 240 -220 0 1 {name=p21 lab=GND}
C {vcvs.sym} 380 -250 0 0 {name=Einp value=0.5}
C {lab_pin.sym} 380 -280 0 1 {name=p22 lab=inp}
C {lab_pin.sym} 380 -220 0 1 {name=p23 lab=cm}
C {lab_pin.sym} 340 -270 0 0 {name=p24 lab=vd}
C {lab_pin.sym} 340 -230 0 0 {name=p25 lab=GND}
C {vcvs.sym} 520 -250 0 0 {name=Einn value=-0.5}
C {lab_pin.sym} 520 -280 0 1 {name=p26 lab=inn}
C {lab_pin.sym} 520 -220 0 1 {name=p27 lab=cm}
C {lab_pin.sym} 480 -270 0 0 {name=p28 lab=vd}
C {lab_pin.sym} 480 -230 0 0 {name=p29 lab=GND}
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
.lib cornerMOShv.lib mos_tt
.include $ROOT/bench/code_register.spice
.include $ROOT/bench/ptat.spice
* the code is set by each row of the specification, so the deck does not
* define it"}
C {code_shown.sym} -100 300 0 0 {name=NGSPICE only_toplevel=true value=".options abstol=1e-14 reltol=1e-4 gmin=1e-15 rshunt=1e15 method=gear itl1=1000 itl2=1000 itl4=100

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
