v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=da}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=db}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=s}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vss}
T {4 units of each device; dummies at the row ends} -100 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MA[3:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=p7 lab=a}
C {lab_pin.sym} 20 -130 0 1 {name=p8 lab=da}
C {lab_pin.sym} 20 -70 0 1 {name=p9 lab=s}
C {lab_pin.sym} 20 -100 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MB[3:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -100 0 0 {name=p11 lab=b}
C {lab_pin.sym} 220 -130 0 1 {name=p12 lab=db}
C {lab_pin.sym} 220 -70 0 1 {name=p13 lab=s}
C {lab_pin.sym} 220 -100 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MDA[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -100 0 0 {name=p15 lab=vss}
C {lab_pin.sym} 420 -130 0 1 {name=p16 lab=vss}
C {lab_pin.sym} 420 -70 0 1 {name=p17 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=p18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MDB[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -100 0 0 {name=p19 lab=vss}
C {lab_pin.sym} 620 -130 0 1 {name=p20 lab=vss}
C {lab_pin.sym} 620 -70 0 1 {name=p21 lab=vss}
C {lab_pin.sym} 620 -100 0 1 {name=p22 lab=vss}
