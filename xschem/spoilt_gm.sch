v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -280 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -250 0 0 {name=p6 lab=outn}
C {opin.sym} -600 -220 0 0 {name=p7 lab=vcm}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=iref}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=code0}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=code1}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=code2}
C {ipin.sym} -600 -70 0 0 {name=p12 lab=code3}
C {iopin.sym} -600 -40 0 0 {name=p13 lab=rail}
C {tune_dac.sym} -200 200 0 0 {name=xdac}
C {lab_pin.sym} -200 100 0 1 {name=p14 lab=vdd}
C {lab_pin.sym} -200 300 0 1 {name=p15 lab=vss}
C {lab_pin.sym} -300 150 0 0 {name=p16 lab=iref}
C {lab_pin.sym} -100 200 0 1 {name=p17 lab=rrep}
C {lab_pin.sym} -300 190 0 0 {name=p18 lab=code0}
C {lab_pin.sym} -300 210 0 0 {name=p19 lab=code1}
C {lab_pin.sym} -300 230 0 0 {name=p20 lab=code2}
C {lab_pin.sym} -300 250 0 0 {name=p21 lab=code3}
C {lab_pin.sym} -100 240 0 1 {name=p21b lab=nbias}
C {gm_regulator.sym} 150 -150 0 0 {name=xregulator}
C {lab_pin.sym} 50 -160 0 0 {name=p22 lab=vcm}
C {lab_pin.sym} 50 -140 0 0 {name=p23 lab=rrep}
C {lab_pin.sym} 250 -160 0 1 {name=p24 lab=rail}
C {lab_pin.sym} 110 -210 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} 110 -90 0 1 {name=p26 lab=vss}
C {lab_pin.sym} 50 -120 0 0 {name=p26b lab=nbias}
C {gm_core.sym} 500 -150 0 0 {name=xcore}
C {lab_pin.sym} 400 -180 0 0 {name=p27 lab=inp}
C {lab_pin.sym} 400 -150 0 0 {name=p28 lab=inn}
C {lab_pin.sym} 400 -120 0 0 {name=p29 lab=vcm}
C {lab_pin.sym} 600 -170 0 1 {name=p30 lab=outp}
C {lab_pin.sym} 600 -130 0 1 {name=p31 lab=outn}
C {lab_pin.sym} 500 -230 0 1 {name=p32 lab=rail}
C {lab_pin.sym} 500 -70 0 1 {name=p33 lab=vss}
T {replica supply filter, top plates on rrep} 640 160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 700 240 0 0 {name=CR1
model=cap_cmim
w=6.5e-6
l=6.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 700 210 0 1 {name=p34 lab=rrep}
C {lab_pin.sym} 700 270 0 1 {name=p35 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 240 0 0 {name=CR2
model=cap_cmim
w=6.5e-6
l=6.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 210 0 1 {name=p36 lab=rrep}
C {lab_pin.sym} 800 270 0 1 {name=p37 lab=vss}
