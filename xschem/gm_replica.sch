v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -310 320 -340 {lab=ps}
N 320 -340 420 -340 {lab=ps}
N 420 -340 520 -340 {lab=ps}
N 520 -340 520 -310 {lab=ps}
N 420 -390 420 -340 {lab=ps}
N 320 -250 320 -100 {lab=vcm}
N 320 -100 320 50 {lab=vcm}
N 520 -250 520 -100 {lab=vcm}
N 520 -100 520 50 {lab=vcm}
N 320 110 320 140 {lab=ns}
N 320 140 420 140 {lab=ns}
N 420 140 520 140 {lab=ns}
N 520 140 520 110 {lab=ns}
N 420 140 420 180 {lab=ns}
C {opin.sym} 40 -80 0 0 {name=p5 lab=vcm}
C {iopin.sym} 40 -50 0 0 {name=p6 lab=rrep}
C {iopin.sym} 40 -20 0 0 {name=p7 lab=vss}
C {iopin.sym} 40 10 0 0 {name=p8r lab=rail}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -420 0 0 {name=MP3
l=10u
w=2u
ng=1
m=5
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -280 0 0 {name=MP1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -280 0 1 {name=MP2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 80 0 0 {name=MN1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 80 0 1 {name=MN2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 210 0 0 {name=MN3
l=10u
w=2u
ng=1
m=5
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -450 0 1 {name=p8 lab=rrep}
C {lab_pin.sym} 420 -420 0 1 {name=p9 lab=rail}
C {lab_pin.sym} 380 -420 0 0 {name=p10 lab=vcm}
C {lab_pin.sym} 420 -340 0 1 {name=p11 lab=ps}
C {lab_pin.sym} 280 -280 0 0 {name=p12 lab=vcm}
C {lab_pin.sym} 320 -280 0 1 {name=p13 lab=rail}
C {lab_pin.sym} 560 -280 0 1 {name=p14 lab=vcm}
C {lab_pin.sym} 520 -280 0 0 {name=p15 lab=rail}
C {lab_pin.sym} 320 -100 0 0 {name=p16 lab=vcm}
C {lab_pin.sym} 520 -100 0 1 {name=p17 lab=vcm}
C {lab_pin.sym} 280 80 0 0 {name=p18 lab=vcm}
C {lab_pin.sym} 320 80 0 1 {name=p19 lab=vss}
C {lab_pin.sym} 560 80 0 1 {name=p20 lab=vcm}
C {lab_pin.sym} 520 80 0 0 {name=p21 lab=vss}
C {lab_pin.sym} 420 140 0 1 {name=p22 lab=ns}
C {lab_pin.sym} 380 210 0 0 {name=p23 lab=vcm}
C {lab_pin.sym} 420 210 0 1 {name=p24 lab=vss}
C {lab_pin.sym} 420 240 0 1 {name=p25 lab=vss}
T {dummies at the row ends} 760 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -420 0 0 {name=MP4
l=10u
w=2u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -390 0 1 {name=p101 lab=rail}
C {lab_pin.sym} 780 -420 0 0 {name=p102 lab=rail}
C {lab_pin.sym} 820 -450 0 1 {name=p103 lab=rail}
C {lab_pin.sym} 820 -420 0 1 {name=p104 lab=rail}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -280 0 0 {name=MP5
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -250 0 1 {name=p105 lab=rail}
C {lab_pin.sym} 780 -280 0 0 {name=p106 lab=rail}
C {lab_pin.sym} 820 -310 0 1 {name=p107 lab=rail}
C {lab_pin.sym} 820 -280 0 1 {name=p108 lab=rail}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 80 0 0 {name=MN4
l=10u
w=2u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 50 0 1 {name=p109 lab=vss}
C {lab_pin.sym} 780 80 0 0 {name=p110 lab=vss}
C {lab_pin.sym} 820 110 0 1 {name=p111 lab=vss}
C {lab_pin.sym} 820 80 0 1 {name=p112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 210 0 0 {name=MN5
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 180 0 1 {name=p113 lab=vss}
C {lab_pin.sym} 780 210 0 0 {name=p114 lab=vss}
C {lab_pin.sym} 820 240 0 1 {name=p115 lab=vss}
C {lab_pin.sym} 820 210 0 1 {name=p116 lab=vss}
