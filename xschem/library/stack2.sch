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
T {two units in series; dummies at the row ends} -100 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MS_0
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=p5 lab=g}
C {lab_pin.sym} 20 -130 0 1 {name=p6 lab=S_n1}
C {lab_pin.sym} 20 -70 0 1 {name=p7 lab=s}
C {lab_pin.sym} 20 -100 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 20 0 0 {name=MS_1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 20 0 0 {name=p9 lab=g}
C {lab_pin.sym} 20 -10 0 1 {name=p10 lab=d}
C {lab_pin.sym} 20 50 0 1 {name=p11 lab=S_n1}
C {lab_pin.sym} 20 20 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MDS
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -100 0 0 {name=p13 lab=vss}
C {lab_pin.sym} 220 -130 0 1 {name=p14 lab=vss}
C {lab_pin.sym} 220 -70 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=p16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MDD
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -100 0 0 {name=p17 lab=vss}
C {lab_pin.sym} 420 -130 0 1 {name=p18 lab=vss}
C {lab_pin.sym} 420 -70 0 1 {name=p19 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=p20 lab=vss}
