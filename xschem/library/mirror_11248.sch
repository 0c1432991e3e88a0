v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=g}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=out0}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=out1}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=out2}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=out3}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vss}
T {reference and outputs 1:1:2:4:8, stacks of three units} -100 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MR_0
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=p7 lab=g}
C {lab_pin.sym} 20 -130 0 1 {name=p8 lab=R_n1}
C {lab_pin.sym} 20 -70 0 1 {name=p9 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 20 0 0 {name=MR_1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 20 0 0 {name=p11 lab=g}
C {lab_pin.sym} 20 -10 0 1 {name=p12 lab=R_n2}
C {lab_pin.sym} 20 50 0 1 {name=p13 lab=R_n1}
C {lab_pin.sym} 20 20 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MR_2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 140 0 0 {name=p15 lab=g}
C {lab_pin.sym} 20 110 0 1 {name=p16 lab=g}
C {lab_pin.sym} 20 170 0 1 {name=p17 lab=R_n2}
C {lab_pin.sym} 20 140 0 1 {name=p18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MO0_0
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -100 0 0 {name=p19 lab=g}
C {lab_pin.sym} 220 -130 0 1 {name=p20 lab=O0_n1}
C {lab_pin.sym} 220 -70 0 1 {name=p21 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=p22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 20 0 0 {name=MO0_1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 20 0 0 {name=p23 lab=g}
C {lab_pin.sym} 220 -10 0 1 {name=p24 lab=O0_n2}
C {lab_pin.sym} 220 50 0 1 {name=p25 lab=O0_n1}
C {lab_pin.sym} 220 20 0 1 {name=p26 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 140 0 0 {name=MO0_2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 140 0 0 {name=p27 lab=g}
C {lab_pin.sym} 220 110 0 1 {name=p28 lab=out0}
C {lab_pin.sym} 220 170 0 1 {name=p29 lab=O0_n2}
C {lab_pin.sym} 220 140 0 1 {name=p30 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MO1_0[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -100 0 0 {name=p31 lab=g}
C {lab_pin.sym} 420 -130 0 1 {name=p32 lab=O1_n1[1:0]}
C {lab_pin.sym} 420 -70 0 1 {name=p33 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=p34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 20 0 0 {name=MO1_1[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 20 0 0 {name=p35 lab=g}
C {lab_pin.sym} 420 -10 0 1 {name=p36 lab=O1_n2[1:0]}
C {lab_pin.sym} 420 50 0 1 {name=p37 lab=O1_n1[1:0]}
C {lab_pin.sym} 420 20 0 1 {name=p38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 140 0 0 {name=MO1_2[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 140 0 0 {name=p39 lab=g}
C {lab_pin.sym} 420 110 0 1 {name=p40 lab=out1}
C {lab_pin.sym} 420 170 0 1 {name=p41 lab=O1_n2[1:0]}
C {lab_pin.sym} 420 140 0 1 {name=p42 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MO2_0[3:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -100 0 0 {name=p43 lab=g}
C {lab_pin.sym} 620 -130 0 1 {name=p44 lab=O2_n1[3:0]}
C {lab_pin.sym} 620 -70 0 1 {name=p45 lab=vss}
C {lab_pin.sym} 620 -100 0 1 {name=p46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 20 0 0 {name=MO2_1[3:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 20 0 0 {name=p47 lab=g}
C {lab_pin.sym} 620 -10 0 1 {name=p48 lab=O2_n2[3:0]}
C {lab_pin.sym} 620 50 0 1 {name=p49 lab=O2_n1[3:0]}
C {lab_pin.sym} 620 20 0 1 {name=p50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 140 0 0 {name=MO2_2[3:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 140 0 0 {name=p51 lab=g}
C {lab_pin.sym} 620 110 0 1 {name=p52 lab=out2}
C {lab_pin.sym} 620 170 0 1 {name=p53 lab=O2_n2[3:0]}
C {lab_pin.sym} 620 140 0 1 {name=p54 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MO3_0[7:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -100 0 0 {name=p55 lab=g}
C {lab_pin.sym} 820 -130 0 1 {name=p56 lab=O3_n1[7:0]}
C {lab_pin.sym} 820 -70 0 1 {name=p57 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=p58 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 20 0 0 {name=MO3_1[7:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 20 0 0 {name=p59 lab=g}
C {lab_pin.sym} 820 -10 0 1 {name=p60 lab=O3_n2[7:0]}
C {lab_pin.sym} 820 50 0 1 {name=p61 lab=O3_n1[7:0]}
C {lab_pin.sym} 820 20 0 1 {name=p62 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 140 0 0 {name=MO3_2[7:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 140 0 0 {name=p63 lab=g}
C {lab_pin.sym} 820 110 0 1 {name=p64 lab=out3}
C {lab_pin.sym} 820 170 0 1 {name=p65 lab=O3_n2[7:0]}
C {lab_pin.sym} 820 140 0 1 {name=p66 lab=vss}
T {dummies at the row ends} -100 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MDg
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 400 0 0 {name=p67 lab=vss}
C {lab_pin.sym} 20 370 0 1 {name=p68 lab=vss}
C {lab_pin.sym} 20 430 0 1 {name=p69 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=p70 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MDout0
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 400 0 0 {name=p71 lab=vss}
C {lab_pin.sym} 220 370 0 1 {name=p72 lab=vss}
C {lab_pin.sym} 220 430 0 1 {name=p73 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=p74 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MDout1[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 400 0 0 {name=p75 lab=vss}
C {lab_pin.sym} 420 370 0 1 {name=p76 lab=vss}
C {lab_pin.sym} 420 430 0 1 {name=p77 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=p78 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MDout2[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 400 0 0 {name=p79 lab=vss}
C {lab_pin.sym} 620 370 0 1 {name=p80 lab=vss}
C {lab_pin.sym} 620 430 0 1 {name=p81 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=p82 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MDout3[3:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 400 0 0 {name=p83 lab=vss}
C {lab_pin.sym} 820 370 0 1 {name=p84 lab=vss}
C {lab_pin.sym} 820 430 0 1 {name=p85 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=p86 lab=vss}
