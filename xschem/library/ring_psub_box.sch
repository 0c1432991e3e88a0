v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=g}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=s}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=d}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
T {one unit in a ring round a given box} -100 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=p5 lab=g}
C {lab_pin.sym} 20 -130 0 1 {name=p6 lab=d}
C {lab_pin.sym} 20 -70 0 1 {name=p7 lab=s}
C {lab_pin.sym} 20 -100 0 1 {name=p8 lab=vss}
