v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -180 -530 -180 -500 {lab=cbm}
N -180 -500 -180 -470 {lab=cbm}
N 20 -530 20 -500 {lab=ref_inner}
N 20 -500 20 -470 {lab=ref_inner}
N 20 -410 20 -390 {lab=gref}
N 260 -530 260 -500 {lab=b0}
N 260 -500 260 -470 {lab=b0}
N 260 -410 260 -390 {lab=s0}
N 460 -530 460 -500 {lab=b1}
N 460 -500 460 -470 {lab=b1}
N 460 -410 460 -390 {lab=s1}
N 660 -530 660 -500 {lab=b2}
N 660 -500 660 -470 {lab=b2}
N 660 -410 660 -390 {lab=s2}
N 860 -530 860 -500 {lab=b3}
N 860 -500 860 -470 {lab=b3}
N 860 -410 860 -390 {lab=s3}
N 1060 -650 1060 -620 {lab=half_top}
N 1060 -620 1060 -590 {lab=half_top}
N 1060 -530 1060 -500 {lab=cas}
N 1060 -360 1260 -360 {lab=cas}
N 1260 -360 1260 -330 {lab=cas}
N 260 -90 260 -60 {lab=n0}
N 260 -60 260 -30 {lab=n0}
N 460 -90 460 -60 {lab=n1}
N 460 -60 460 -30 {lab=n1}
N 660 -90 660 -60 {lab=n2}
N 660 -60 660 -30 {lab=n2}
N 860 -90 860 -60 {lab=n3}
N 860 -60 860 -30 {lab=n3}
T {cascode bias} -250 -640 0 0 0.3 0.3 {}
T {pin device and start-up} -250 -240 0 0 0.3 0.3 {}
T {gref capacitor} 1400 -760 0 0 0.3 0.3 {}
T {reference} -30 -640 0 0 0.3 0.3 {}
T {binary branches} 180 -640 0 0 0.3 0.3 {}
T {half unit} 1000 -760 0 0 0.3 0.3 {}
T {code inverters} 180 -220 0 0 0.3 0.3 {}
T {dummies at the row ends} 1100 -220 0 0 0.3 0.3 {}
C {iopin.sym} -400 -760 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -730 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -700 0 0 {name=p3 lab=iref}
C {opin.sym} -400 -670 0 0 {name=p4 lab=rrep}
C {ipin.sym} -380 -640 0 0 {name=p5 lab=code0}
C {ipin.sym} -380 -610 0 0 {name=p6 lab=code1}
C {ipin.sym} -380 -580 0 0 {name=p7 lab=code2}
C {ipin.sym} -380 -550 0 0 {name=p8 lab=code3}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -560 0 0 {name=MCB1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -220 -560 0 0 {name=p9 lab=vbc}
C {lab_pin.sym} -180 -560 0 1 {name=p10 lab=vdd}
C {lab_pin.sym} -180 -590 0 1 {name=p11 lab=gref}
C {lab_pin.sym} -180 -500 0 1 {name=p12 lab=cbm}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -440 0 0 {name=MCB2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -220 -440 0 0 {name=p13 lab=vbc}
C {lab_pin.sym} -180 -440 0 1 {name=p14 lab=vdd}
C {lab_pin.sym} -180 -410 0 1 {name=p15 lab=vbc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -560 0 0 {name=MR
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -560 0 0 {name=p16 lab=gref}
C {lab_pin.sym} 20 -560 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} 20 -590 0 1 {name=p18 lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=p19 lab=ref_inner}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=MSR
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -440 0 1 {name=p20 lab=vdd}
C {lab_pin.sym} 20 -470 0 1 {name=p21 lab=ref_inner}
C {lab_pin.sym} 20 -390 0 1 {name=p22 lab=gref}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -560 0 0 {name=MU0
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -560 0 0 {name=p23 lab=gref}
C {lab_pin.sym} 260 -560 0 1 {name=p24 lab=vdd}
C {lab_pin.sym} 260 -590 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} 260 -500 0 1 {name=p26 lab=b0}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -440 0 0 {name=MS0
l=5u
w=1.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -440 0 0 {name=p27 lab=n0}
C {lab_pin.sym} 260 -440 0 1 {name=p28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -560 0 0 {name=MU1[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -560 0 0 {name=p29 lab=gref}
C {lab_pin.sym} 460 -560 0 1 {name=p30 lab=vdd}
C {lab_pin.sym} 460 -590 0 1 {name=p31 lab=vdd}
C {lab_pin.sym} 460 -500 0 1 {name=p32 lab=b1}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -440 0 0 {name=MS1
l=5u
w=1.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -440 0 0 {name=p33 lab=n1}
C {lab_pin.sym} 460 -440 0 1 {name=p34 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -560 0 0 {name=MU2[3:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -560 0 0 {name=p35 lab=gref}
C {lab_pin.sym} 660 -560 0 1 {name=p36 lab=vdd}
C {lab_pin.sym} 660 -590 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 660 -500 0 1 {name=p38 lab=b2}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -440 0 0 {name=MS2
l=5u
w=1.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -440 0 0 {name=p39 lab=n2}
C {lab_pin.sym} 660 -440 0 1 {name=p40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -560 0 0 {name=MU3[7:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -560 0 0 {name=p41 lab=gref}
C {lab_pin.sym} 860 -560 0 1 {name=p42 lab=vdd}
C {lab_pin.sym} 860 -590 0 1 {name=p43 lab=vdd}
C {lab_pin.sym} 860 -500 0 1 {name=p44 lab=b3}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -440 0 0 {name=MS3
l=5u
w=1.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -440 0 0 {name=p45 lab=n3}
C {lab_pin.sym} 860 -440 0 1 {name=p46 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -680 0 0 {name=MUH1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -680 0 0 {name=p47 lab=gref}
C {lab_pin.sym} 1060 -680 0 1 {name=p48 lab=vdd}
C {lab_pin.sym} 1060 -710 0 1 {name=p49 lab=vdd}
C {lab_pin.sym} 1060 -620 0 1 {name=p50 lab=half_top}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -560 0 0 {name=MUH2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -560 0 0 {name=p51 lab=gref}
C {lab_pin.sym} 1060 -560 0 1 {name=p52 lab=vdd}
C {lab_pin.sym} 1060 -500 0 1 {name=p53 lab=cas}
C {lab_pin.sym} 1060 -360 0 0 {name=p56 lab=cas}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -300 0 0 {name=MCAS
l=1.6u
w=1.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -300 0 0 {name=p57 lab=vbc}
C {lab_pin.sym} 1260 -300 0 1 {name=p58 lab=vdd}
C {lab_pin.sym} 1260 -270 0 1 {name=p59 lab=rrep}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -120 0 0 {name=MPI0
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -120 0 0 {name=p60 lab=code0}
C {lab_pin.sym} 260 -120 0 1 {name=p61 lab=vdd}
C {lab_pin.sym} 260 -150 0 1 {name=p62 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=MNI0
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 0 0 0 {name=p63 lab=code0}
C {lab_pin.sym} 260 0 0 1 {name=p64 lab=vss}
C {lab_pin.sym} 260 30 0 1 {name=p65 lab=vss}
C {lab_pin.sym} 260 -60 0 1 {name=p66 lab=n0}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -120 0 0 {name=MPI1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -120 0 0 {name=p67 lab=code1}
C {lab_pin.sym} 460 -120 0 1 {name=p68 lab=vdd}
C {lab_pin.sym} 460 -150 0 1 {name=p69 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 0 0 0 {name=MNI1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 0 0 0 {name=p70 lab=code1}
C {lab_pin.sym} 460 0 0 1 {name=p71 lab=vss}
C {lab_pin.sym} 460 30 0 1 {name=p72 lab=vss}
C {lab_pin.sym} 460 -60 0 1 {name=p73 lab=n1}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -120 0 0 {name=MPI2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -120 0 0 {name=p74 lab=code2}
C {lab_pin.sym} 660 -120 0 1 {name=p75 lab=vdd}
C {lab_pin.sym} 660 -150 0 1 {name=p76 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MNI2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 0 0 0 {name=p77 lab=code2}
C {lab_pin.sym} 660 0 0 1 {name=p78 lab=vss}
C {lab_pin.sym} 660 30 0 1 {name=p79 lab=vss}
C {lab_pin.sym} 660 -60 0 1 {name=p80 lab=n2}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -120 0 0 {name=MPI3
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -120 0 0 {name=p81 lab=code3}
C {lab_pin.sym} 860 -120 0 1 {name=p82 lab=vdd}
C {lab_pin.sym} 860 -150 0 1 {name=p83 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MNI3
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 0 0 0 {name=p84 lab=code3}
C {lab_pin.sym} 860 0 0 1 {name=p85 lab=vss}
C {lab_pin.sym} 860 30 0 1 {name=p86 lab=vss}
C {lab_pin.sym} 860 -60 0 1 {name=p87 lab=n3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -120 0 0 {name=MDR
l=1.6u
w=1.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -120 0 0 {name=p104 lab=vdd}
C {lab_pin.sym} 1720 -120 0 1 {name=p105 lab=vdd}
C {lab_pin.sym} 1720 -150 0 1 {name=p106 lab=vdd}
C {lab_pin.sym} 1720 -90 0 1 {name=p107 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 20 0 0 {name=MDP0
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 20 0 0 {name=p108 lab=vdd}
C {lab_pin.sym} 1160 20 0 1 {name=p109 lab=vdd}
C {lab_pin.sym} 1160 -10 0 1 {name=p110 lab=n0}
C {lab_pin.sym} 1160 50 0 1 {name=p111 lab=n0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 160 0 0 {name=MDN0
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 160 0 0 {name=p112 lab=vss}
C {lab_pin.sym} 1160 160 0 1 {name=p113 lab=vss}
C {lab_pin.sym} 1160 130 0 1 {name=p114 lab=n0}
C {lab_pin.sym} 1160 190 0 1 {name=p115 lab=n0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 20 0 0 {name=MDP1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 20 0 0 {name=p116 lab=vdd}
C {lab_pin.sym} 1300 20 0 1 {name=p117 lab=vdd}
C {lab_pin.sym} 1300 -10 0 1 {name=p118 lab=n1}
C {lab_pin.sym} 1300 50 0 1 {name=p119 lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 160 0 0 {name=MDN1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 160 0 0 {name=p120 lab=vss}
C {lab_pin.sym} 1300 160 0 1 {name=p121 lab=vss}
C {lab_pin.sym} 1300 130 0 1 {name=p122 lab=n1}
C {lab_pin.sym} 1300 190 0 1 {name=p123 lab=n1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 20 0 0 {name=MDP2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1400 20 0 0 {name=p124 lab=vdd}
C {lab_pin.sym} 1440 20 0 1 {name=p125 lab=vdd}
C {lab_pin.sym} 1440 -10 0 1 {name=p126 lab=n2}
C {lab_pin.sym} 1440 50 0 1 {name=p127 lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 160 0 0 {name=MDN2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1400 160 0 0 {name=p128 lab=vss}
C {lab_pin.sym} 1440 160 0 1 {name=p129 lab=vss}
C {lab_pin.sym} 1440 130 0 1 {name=p130 lab=n2}
C {lab_pin.sym} 1440 190 0 1 {name=p131 lab=n2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 20 0 0 {name=MDP3
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 20 0 0 {name=p132 lab=vdd}
C {lab_pin.sym} 1580 20 0 1 {name=p133 lab=vdd}
C {lab_pin.sym} 1580 -10 0 1 {name=p134 lab=n3}
C {lab_pin.sym} 1580 50 0 1 {name=p135 lab=n3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 160 0 0 {name=MDN3
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 160 0 0 {name=p136 lab=vss}
C {lab_pin.sym} 1580 160 0 1 {name=p137 lab=vss}
C {lab_pin.sym} 1580 130 0 1 {name=p138 lab=n3}
C {lab_pin.sym} 1580 190 0 1 {name=p139 lab=n3}
C {lab_pin.sym} -20 -440 0 0 {name=p200 lab=vbc}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -360 0 0 {name=MS0B
l=5u
w=1.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 -390 0 1 {name=p300 lab=s0}
C {lab_pin.sym} 260 -330 0 1 {name=p301 lab=cas}
C {lab_pin.sym} 220 -360 0 0 {name=p302 lab=n0}
C {lab_pin.sym} 260 -360 0 1 {name=p303 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -360 0 0 {name=MS1B
l=5u
w=1.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 -390 0 1 {name=p304 lab=s1}
C {lab_pin.sym} 460 -330 0 1 {name=p305 lab=cas}
C {lab_pin.sym} 420 -360 0 0 {name=p306 lab=n1}
C {lab_pin.sym} 460 -360 0 1 {name=p307 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -360 0 0 {name=MS2B
l=5u
w=1.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -390 0 1 {name=p308 lab=s2}
C {lab_pin.sym} 660 -330 0 1 {name=p309 lab=cas}
C {lab_pin.sym} 620 -360 0 0 {name=p310 lab=n2}
C {lab_pin.sym} 660 -360 0 1 {name=p311 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -360 0 0 {name=MS3B
l=5u
w=1.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -390 0 1 {name=p312 lab=s3}
C {lab_pin.sym} 860 -330 0 1 {name=p313 lab=cas}
C {lab_pin.sym} 820 -360 0 0 {name=p314 lab=n3}
C {lab_pin.sym} 860 -360 0 1 {name=p315 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -160 0 0 {name=MNP
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 -160 0 0 {name=p400 lab=rrep}
C {lab_pin.sym} -180 -160 0 1 {name=p401 lab=vss}
C {lab_pin.sym} -180 -190 0 1 {name=p402 lab=vbc}
C {lab_pin.sym} -180 -130 0 1 {name=p403 lab=iref}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -40 0 0 {name=MST
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 -40 0 0 {name=p410 lab=start}
C {lab_pin.sym} -180 -40 0 1 {name=p411 lab=vss}
C {lab_pin.sym} -180 -70 0 1 {name=p412 lab=vbc}
C {lab_pin.sym} -180 -10 0 1 {name=p413 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 80 0 0 {name=MSK
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 80 0 0 {name=p414 lab=rrep}
C {lab_pin.sym} -180 80 0 1 {name=p415 lab=vss}
C {lab_pin.sym} -180 50 0 1 {name=p416 lab=start}
C {lab_pin.sym} -180 110 0 1 {name=p417 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 200 0 0 {name=MSC
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -220 200 0 0 {name=p418 lab=start}
C {lab_pin.sym} -180 200 0 1 {name=p419 lab=vdd}
C {lab_pin.sym} -180 170 0 1 {name=p420 lab=vdd}
C {lab_pin.sym} -180 230 0 1 {name=p421 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1420 -680 0 0 {name=CG
model=cap_cmim
w=36.0e-6
l=36.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1420 -710 0 1 {name=p422 lab=gref}
C {lab_pin.sym} 1420 -650 0 1 {name=p423 lab=vdd}
