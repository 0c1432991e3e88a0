v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=g}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=out0}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=out1}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
T {reference and outputs 1:2:3, stacks of two units} -100 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MR_0
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=p5 lab=g}
C {lab_pin.sym} 20 -130 0 1 {name=p6 lab=R_n1}
C {lab_pin.sym} 20 -70 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=p8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 20 0 0 {name=MR_1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 20 0 0 {name=p9 lab=g}
C {lab_pin.sym} 20 -10 0 1 {name=p10 lab=g}
C {lab_pin.sym} 20 50 0 1 {name=p11 lab=R_n1}
C {lab_pin.sym} 20 20 0 1 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MO0_0[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -100 0 0 {name=p13 lab=g}
C {lab_pin.sym} 220 -130 0 1 {name=p14 lab=O0_n1[1:0]}
C {lab_pin.sym} 220 -70 0 1 {name=p15 lab=vdd}
C {lab_pin.sym} 220 -100 0 1 {name=p16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 20 0 0 {name=MO0_1[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 20 0 0 {name=p17 lab=g}
C {lab_pin.sym} 220 -10 0 1 {name=p18 lab=out0}
C {lab_pin.sym} 220 50 0 1 {name=p19 lab=O0_n1[1:0]}
C {lab_pin.sym} 220 20 0 1 {name=p20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MO1_0[2:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -100 0 0 {name=p21 lab=g}
C {lab_pin.sym} 420 -130 0 1 {name=p22 lab=O1_n1[2:0]}
C {lab_pin.sym} 420 -70 0 1 {name=p23 lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=p24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 20 0 0 {name=MO1_1[2:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 20 0 0 {name=p25 lab=g}
C {lab_pin.sym} 420 -10 0 1 {name=p26 lab=out1}
C {lab_pin.sym} 420 50 0 1 {name=p27 lab=O1_n1[2:0]}
C {lab_pin.sym} 420 20 0 1 {name=p28 lab=vdd}
T {dummies at the row ends} -100 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MDg
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 400 0 0 {name=p29 lab=vdd}
C {lab_pin.sym} 20 370 0 1 {name=p30 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=p31 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=p32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MDout1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 400 0 0 {name=p33 lab=vdd}
C {lab_pin.sym} 220 370 0 1 {name=p34 lab=vdd}
C {lab_pin.sym} 220 430 0 1 {name=p35 lab=vdd}
C {lab_pin.sym} 220 400 0 1 {name=p36 lab=vdd}
