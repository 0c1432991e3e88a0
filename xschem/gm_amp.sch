v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=rail}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=rrep}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=vcm}
C {opin.sym} -300 -150 0 0 {name=p6 lab=out}
C {ipin.sym} -300 -120 0 0 {name=p6b lab=nbias}
T {mirror load} -100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=ML1
l=10u
w=2u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=p8 lab=d1}
C {lab_pin.sym} -20 -300 0 0 {name=p9 lab=d1}
C {lab_pin.sym} 20 -300 0 1 {name=p10 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -300 0 0 {name=ML2
l=10u
w=2u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -330 0 1 {name=p11 lab=vdd}
C {lab_pin.sym} 180 -270 0 1 {name=p12 lab=out}
C {lab_pin.sym} 140 -300 0 0 {name=p13 lab=d1}
C {lab_pin.sym} 180 -300 0 1 {name=p14 lab=vdd}
T {input pair and tail} -100 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MA1
l=10u
w=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=p15 lab=d1}
C {lab_pin.sym} 20 -70 0 1 {name=p16 lab=tail}
C {lab_pin.sym} -20 -100 0 0 {name=p17 lab=rail}
C {lab_pin.sym} 20 -100 0 1 {name=p18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -100 0 0 {name=MA2
l=10u
w=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -130 0 1 {name=p19 lab=out}
C {lab_pin.sym} 180 -70 0 1 {name=p20 lab=tail}
C {lab_pin.sym} 140 -100 0 0 {name=p21 lab=rrep}
C {lab_pin.sym} 180 -100 0 1 {name=p22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 40 0 0 {name=MAT
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 10 0 1 {name=p23 lab=tail}
C {lab_pin.sym} 100 70 0 1 {name=p24 lab=vss}
C {lab_pin.sym} 60 40 0 0 {name=p25 lab=vcm}
C {lab_pin.sym} 100 40 0 1 {name=p26 lab=vss}
T {floor of the tail, from the tune reference's bias} 180 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 40 0 0 {name=MAF
l=10u
w=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 10 0 1 {name=p26c lab=tail}
C {lab_pin.sym} 260 70 0 1 {name=p26d lab=vss}
C {lab_pin.sym} 220 40 0 0 {name=p26e lab=nbias}
C {lab_pin.sym} 260 40 0 1 {name=p26f lab=vss}
T {dummies at the row ends} 400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -100 0 0 {name=MD3
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 -130 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 460 -70 0 1 {name=p28 lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=p29 lab=vss}
C {lab_pin.sym} 460 -100 0 1 {name=p30 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MD4
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -130 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 620 -70 0 1 {name=p32 lab=vss}
C {lab_pin.sym} 580 -100 0 0 {name=p33 lab=vss}
C {lab_pin.sym} 620 -100 0 1 {name=p34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 40 0 0 {name=MD5
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 10 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 540 70 0 1 {name=p36 lab=vss}
C {lab_pin.sym} 500 40 0 0 {name=p37 lab=vss}
C {lab_pin.sym} 540 40 0 1 {name=p38 lab=vss}
