v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=g1}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=s1}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=d1}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=g2}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=s2}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=d2}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=vdd}
T {two units in one ring} -100 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=p8 lab=g1}
C {lab_pin.sym} 20 -130 0 1 {name=p9 lab=d1}
C {lab_pin.sym} 20 -70 0 1 {name=p10 lab=s1}
C {lab_pin.sym} 20 -100 0 1 {name=p11 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=M2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -100 0 0 {name=p12 lab=g2}
C {lab_pin.sym} 220 -130 0 1 {name=p13 lab=d2}
C {lab_pin.sym} 220 -70 0 1 {name=p14 lab=s2}
C {lab_pin.sym} 220 -100 0 1 {name=p15 lab=vdd}
