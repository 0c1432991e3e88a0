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
T {two strings of four units in series; dummies at the row ends} -100 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MS_0[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=p5 lab=g}
C {lab_pin.sym} 20 -130 0 1 {name=p6 lab=S_n1[1:0]}
C {lab_pin.sym} 20 -70 0 1 {name=p7 lab=s}
C {lab_pin.sym} 20 -100 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 20 0 0 {name=MS_1[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 20 0 0 {name=p9 lab=g}
C {lab_pin.sym} 20 -10 0 1 {name=p10 lab=S_n2[1:0]}
C {lab_pin.sym} 20 50 0 1 {name=p11 lab=S_n1[1:0]}
C {lab_pin.sym} 20 20 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MS_2[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 140 0 0 {name=p13 lab=g}
C {lab_pin.sym} 20 110 0 1 {name=p14 lab=S_n3[1:0]}
C {lab_pin.sym} 20 170 0 1 {name=p15 lab=S_n2[1:0]}
C {lab_pin.sym} 20 140 0 1 {name=p16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MS_3[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 260 0 0 {name=p17 lab=g}
C {lab_pin.sym} 20 230 0 1 {name=p18 lab=d}
C {lab_pin.sym} 20 290 0 1 {name=p19 lab=S_n3[1:0]}
C {lab_pin.sym} 20 260 0 1 {name=p20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MDS[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -100 0 0 {name=p21 lab=vss}
C {lab_pin.sym} 220 -130 0 1 {name=p22 lab=vss}
C {lab_pin.sym} 220 -70 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=p24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MDD[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -100 0 0 {name=p25 lab=vss}
C {lab_pin.sym} 420 -130 0 1 {name=p26 lab=vss}
C {lab_pin.sym} 420 -70 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=p28 lab=vss}
