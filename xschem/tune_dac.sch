v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by xschem/tune_dac.py from its device table; edit that and run it again} -400 -900 0 0 0.3 0.3 {}
C {iopin.sym} -400 -760 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -730 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -700 0 0 {name=p3 lab=iref}
C {opin.sym} -400 -670 0 0 {name=p4 lab=rrep}
C {opin.sym} -400 -640 0 0 {name=p5 lab=nbias}
C {ipin.sym} -400 -610 0 0 {name=p6 lab=code0}
C {ipin.sym} -400 -580 0 0 {name=p7 lab=code1}
C {ipin.sym} -400 -550 0 0 {name=p8 lab=code2}
C {ipin.sym} -400 -520 0 0 {name=p9 lab=code3}
T {reference and cascode bias} -200 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -760 0 0 {name=MR
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -760 0 0 {name=l1 lab=gref}
C {lab_pin.sym} -140 -790 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -140 -730 0 1 {name=l3 lab=ref_inner}
C {lab_pin.sym} -140 -760 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -760 0 0 {name=MSR
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -760 0 0 {name=l5 lab=vbc}
C {lab_pin.sym} 60 -790 0 1 {name=l6 lab=ref_inner}
C {lab_pin.sym} 60 -730 0 1 {name=l7 lab=gref}
C {lab_pin.sym} 60 -760 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -760 0 0 {name=MCB1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -760 0 0 {name=l9 lab=vbc}
C {lab_pin.sym} 260 -790 0 1 {name=l10 lab=gref}
C {lab_pin.sym} 260 -730 0 1 {name=l11 lab=cbm}
C {lab_pin.sym} 260 -760 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -760 0 0 {name=MCB2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -760 0 0 {name=l13 lab=vbc}
C {lab_pin.sym} 460 -790 0 1 {name=l14 lab=cbm}
C {lab_pin.sym} 460 -730 0 1 {name=l15 lab=vbc}
C {lab_pin.sym} 460 -760 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -760 0 0 {name=MDB
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -760 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 660 -790 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 660 -730 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 660 -760 0 1 {name=l20 lab=vdd}
T {binary branches and half unit} -200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -500 0 0 {name=MU0
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -500 0 0 {name=l21 lab=gref}
C {lab_pin.sym} -140 -530 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} -140 -470 0 1 {name=l23 lab=b0}
C {lab_pin.sym} -140 -500 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -500 0 0 {name=MU1[1:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -500 0 0 {name=l25 lab=gref}
C {lab_pin.sym} 60 -530 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 60 -470 0 1 {name=l27 lab=b1}
C {lab_pin.sym} 60 -500 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -500 0 0 {name=MU2[3:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -500 0 0 {name=l29 lab=gref}
C {lab_pin.sym} 260 -530 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 260 -470 0 1 {name=l31 lab=b2}
C {lab_pin.sym} 260 -500 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -500 0 0 {name=MU3[7:0]
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -500 0 0 {name=l33 lab=gref}
C {lab_pin.sym} 460 -530 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 460 -470 0 1 {name=l35 lab=b3}
C {lab_pin.sym} 460 -500 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -500 0 0 {name=MUH1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -500 0 0 {name=l37 lab=gref}
C {lab_pin.sym} 660 -530 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 660 -470 0 1 {name=l39 lab=half_top}
C {lab_pin.sym} 660 -500 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -500 0 0 {name=MUH2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -500 0 0 {name=l41 lab=gref}
C {lab_pin.sym} 860 -530 0 1 {name=l42 lab=half_top}
C {lab_pin.sym} 860 -470 0 1 {name=l43 lab=cas}
C {lab_pin.sym} 860 -500 0 1 {name=l44 lab=vdd}
T {steering switches} -200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -240 0 0 {name=MS0
l=4u
w=1.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -240 0 0 {name=l45 lab=g0}
C {lab_pin.sym} -140 -270 0 1 {name=l46 lab=b0}
C {lab_pin.sym} -140 -210 0 1 {name=l47 lab=cas}
C {lab_pin.sym} -140 -240 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -240 0 0 {name=MS1
l=4u
w=1.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -240 0 0 {name=l49 lab=g1}
C {lab_pin.sym} 60 -270 0 1 {name=l50 lab=b1}
C {lab_pin.sym} 60 -210 0 1 {name=l51 lab=cas}
C {lab_pin.sym} 60 -240 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -240 0 0 {name=MS2
l=4u
w=1.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -240 0 0 {name=l53 lab=g2}
C {lab_pin.sym} 260 -270 0 1 {name=l54 lab=b2}
C {lab_pin.sym} 260 -210 0 1 {name=l55 lab=cas}
C {lab_pin.sym} 260 -240 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -240 0 0 {name=MS3
l=4u
w=1.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -240 0 0 {name=l57 lab=g3}
C {lab_pin.sym} 460 -270 0 1 {name=l58 lab=b3}
C {lab_pin.sym} 460 -210 0 1 {name=l59 lab=cas}
C {lab_pin.sym} 460 -240 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -240 0 0 {name=MSD0
l=4u
w=1.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -240 0 0 {name=l61 lab=h0}
C {lab_pin.sym} 660 -270 0 1 {name=l62 lab=b0}
C {lab_pin.sym} 660 -210 0 1 {name=l63 lab=dump}
C {lab_pin.sym} 660 -240 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -240 0 0 {name=MSD1
l=4u
w=1.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -240 0 0 {name=l65 lab=h1}
C {lab_pin.sym} 860 -270 0 1 {name=l66 lab=b1}
C {lab_pin.sym} 860 -210 0 1 {name=l67 lab=dump}
C {lab_pin.sym} 860 -240 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -240 0 0 {name=MSD2
l=4u
w=1.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -240 0 0 {name=l69 lab=h2}
C {lab_pin.sym} 1060 -270 0 1 {name=l70 lab=b2}
C {lab_pin.sym} 1060 -210 0 1 {name=l71 lab=dump}
C {lab_pin.sym} 1060 -240 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -240 0 0 {name=MSD3
l=4u
w=1.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -240 0 0 {name=l73 lab=h3}
C {lab_pin.sym} 1260 -270 0 1 {name=l74 lab=b3}
C {lab_pin.sym} 1260 -210 0 1 {name=l75 lab=dump}
C {lab_pin.sym} 1260 -240 0 1 {name=l76 lab=vdd}
T {cascode into rrep, dump cascode and their dummies} -200 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 20 0 0 {name=MCAS
l=1.6u
w=1.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 20 0 0 {name=l77 lab=vbc}
C {lab_pin.sym} -140 -10 0 1 {name=l78 lab=cas}
C {lab_pin.sym} -140 50 0 1 {name=l79 lab=rrep}
C {lab_pin.sym} -140 20 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 20 0 0 {name=MDR
l=1.6u
w=1.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 20 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 60 -10 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 60 50 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 60 20 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 20 0 0 {name=MCD
l=4u
w=1.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 20 0 0 {name=l85 lab=vbc}
C {lab_pin.sym} 260 -10 0 1 {name=l86 lab=dump}
C {lab_pin.sym} 260 50 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 260 20 0 1 {name=l88 lab=vdd}
T {code inverters to vsw} -200 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 280 0 0 {name=MPI0
l=3u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 280 0 0 {name=l89 lab=code0}
C {lab_pin.sym} -140 250 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} -140 310 0 1 {name=l91 lab=g0}
C {lab_pin.sym} -140 280 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 280 0 0 {name=MPI1
l=3u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 280 0 0 {name=l93 lab=code1}
C {lab_pin.sym} 60 250 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 60 310 0 1 {name=l95 lab=g1}
C {lab_pin.sym} 60 280 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 280 0 0 {name=MPI2
l=3u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 280 0 0 {name=l97 lab=code2}
C {lab_pin.sym} 260 250 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 260 310 0 1 {name=l99 lab=g2}
C {lab_pin.sym} 260 280 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 280 0 0 {name=MPI3
l=3u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 280 0 0 {name=l101 lab=code3}
C {lab_pin.sym} 460 250 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 460 310 0 1 {name=l103 lab=g3}
C {lab_pin.sym} 460 280 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 280 0 0 {name=MNI0
l=3u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 280 0 0 {name=l105 lab=code0}
C {lab_pin.sym} 660 250 0 1 {name=l106 lab=g0}
C {lab_pin.sym} 660 310 0 1 {name=l107 lab=vsw}
C {lab_pin.sym} 660 280 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 280 0 0 {name=MNI1
l=3u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 280 0 0 {name=l109 lab=code1}
C {lab_pin.sym} 860 250 0 1 {name=l110 lab=g1}
C {lab_pin.sym} 860 310 0 1 {name=l111 lab=vsw}
C {lab_pin.sym} 860 280 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 280 0 0 {name=MNI2
l=3u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 280 0 0 {name=l113 lab=code2}
C {lab_pin.sym} 1060 250 0 1 {name=l114 lab=g2}
C {lab_pin.sym} 1060 310 0 1 {name=l115 lab=vsw}
C {lab_pin.sym} 1060 280 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 280 0 0 {name=MNI3
l=3u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 280 0 0 {name=l117 lab=code3}
C {lab_pin.sym} 1260 250 0 1 {name=l118 lab=g3}
C {lab_pin.sym} 1260 310 0 1 {name=l119 lab=vsw}
C {lab_pin.sym} 1260 280 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 410 0 0 {name=MPH0
l=3u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 410 0 0 {name=l121 lab=g0}
C {lab_pin.sym} -140 380 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} -140 440 0 1 {name=l123 lab=h0}
C {lab_pin.sym} -140 410 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 410 0 0 {name=MPH1
l=3u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 0 {name=l125 lab=g1}
C {lab_pin.sym} 60 380 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 60 440 0 1 {name=l127 lab=h1}
C {lab_pin.sym} 60 410 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 410 0 0 {name=MPH2
l=3u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 410 0 0 {name=l129 lab=g2}
C {lab_pin.sym} 260 380 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 260 440 0 1 {name=l131 lab=h2}
C {lab_pin.sym} 260 410 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 410 0 0 {name=MPH3
l=3u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 410 0 0 {name=l133 lab=g3}
C {lab_pin.sym} 460 380 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 460 440 0 1 {name=l135 lab=h3}
C {lab_pin.sym} 460 410 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 410 0 0 {name=MNH0
l=3u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 410 0 0 {name=l137 lab=g0}
C {lab_pin.sym} 660 380 0 1 {name=l138 lab=h0}
C {lab_pin.sym} 660 440 0 1 {name=l139 lab=vsw}
C {lab_pin.sym} 660 410 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 410 0 0 {name=MNH1
l=3u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 410 0 0 {name=l141 lab=g1}
C {lab_pin.sym} 860 380 0 1 {name=l142 lab=h1}
C {lab_pin.sym} 860 440 0 1 {name=l143 lab=vsw}
C {lab_pin.sym} 860 410 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 410 0 0 {name=MNH2
l=3u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 410 0 0 {name=l145 lab=g2}
C {lab_pin.sym} 1060 380 0 1 {name=l146 lab=h2}
C {lab_pin.sym} 1060 440 0 1 {name=l147 lab=vsw}
C {lab_pin.sym} 1060 410 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 410 0 0 {name=MNH3
l=3u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 410 0 0 {name=l149 lab=g3}
C {lab_pin.sym} 1260 380 0 1 {name=l150 lab=h3}
C {lab_pin.sym} 1260 440 0 1 {name=l151 lab=vsw}
C {lab_pin.sym} 1260 410 0 1 {name=l152 lab=vss}
T {dummies at the inverter row ends} -200 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 540 0 0 {name=MDPI0
l=3u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 540 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} -140 510 0 1 {name=l154 lab=g0}
C {lab_pin.sym} -140 570 0 1 {name=l155 lab=g0}
C {lab_pin.sym} -140 540 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 540 0 0 {name=MDPI1
l=3u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 540 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 60 510 0 1 {name=l158 lab=g1}
C {lab_pin.sym} 60 570 0 1 {name=l159 lab=g1}
C {lab_pin.sym} 60 540 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 540 0 0 {name=MDPI2
l=3u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 540 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 260 510 0 1 {name=l162 lab=g2}
C {lab_pin.sym} 260 570 0 1 {name=l163 lab=g2}
C {lab_pin.sym} 260 540 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 540 0 0 {name=MDPI3
l=3u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 540 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 460 510 0 1 {name=l166 lab=g3}
C {lab_pin.sym} 460 570 0 1 {name=l167 lab=g3}
C {lab_pin.sym} 460 540 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 540 0 0 {name=MDNI0
l=3u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 540 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 660 510 0 1 {name=l170 lab=g0}
C {lab_pin.sym} 660 570 0 1 {name=l171 lab=g0}
C {lab_pin.sym} 660 540 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 540 0 0 {name=MDNI1
l=3u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 540 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 860 510 0 1 {name=l174 lab=g1}
C {lab_pin.sym} 860 570 0 1 {name=l175 lab=g1}
C {lab_pin.sym} 860 540 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 540 0 0 {name=MDNI2
l=3u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 540 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1060 510 0 1 {name=l178 lab=g2}
C {lab_pin.sym} 1060 570 0 1 {name=l179 lab=g2}
C {lab_pin.sym} 1060 540 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 540 0 0 {name=MDNI3
l=3u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 540 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1260 510 0 1 {name=l182 lab=g3}
C {lab_pin.sym} 1260 570 0 1 {name=l183 lab=g3}
C {lab_pin.sym} 1260 540 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 670 0 0 {name=MDPH0
l=3u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 670 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} -140 640 0 1 {name=l186 lab=h0}
C {lab_pin.sym} -140 700 0 1 {name=l187 lab=h0}
C {lab_pin.sym} -140 670 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 670 0 0 {name=MDPH1
l=3u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 670 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 60 640 0 1 {name=l190 lab=h1}
C {lab_pin.sym} 60 700 0 1 {name=l191 lab=h1}
C {lab_pin.sym} 60 670 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 670 0 0 {name=MDPH2
l=3u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 670 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 260 640 0 1 {name=l194 lab=h2}
C {lab_pin.sym} 260 700 0 1 {name=l195 lab=h2}
C {lab_pin.sym} 260 670 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 670 0 0 {name=MDPH3
l=3u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 670 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 460 640 0 1 {name=l198 lab=h3}
C {lab_pin.sym} 460 700 0 1 {name=l199 lab=h3}
C {lab_pin.sym} 460 670 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 670 0 0 {name=MDNH0
l=3u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 670 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 660 640 0 1 {name=l202 lab=h0}
C {lab_pin.sym} 660 700 0 1 {name=l203 lab=h0}
C {lab_pin.sym} 660 670 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 670 0 0 {name=MDNH1
l=3u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 670 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 860 640 0 1 {name=l206 lab=h1}
C {lab_pin.sym} 860 700 0 1 {name=l207 lab=h1}
C {lab_pin.sym} 860 670 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 670 0 0 {name=MDNH2
l=3u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 670 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1060 640 0 1 {name=l210 lab=h2}
C {lab_pin.sym} 1060 700 0 1 {name=l211 lab=h2}
C {lab_pin.sym} 1060 670 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 670 0 0 {name=MDNH3
l=3u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 670 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 1260 640 0 1 {name=l214 lab=h3}
C {lab_pin.sym} 1260 700 0 1 {name=l215 lab=h3}
C {lab_pin.sym} 1260 670 0 1 {name=l216 lab=vss}
T {bias of the pin's device and of vsw} -200 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 800 0 0 {name=MUN
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 800 0 0 {name=l217 lab=gref}
C {lab_pin.sym} -140 770 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} -140 830 0 1 {name=l219 lab=ngate}
C {lab_pin.sym} -140 800 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 800 0 0 {name=MNG1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 800 0 0 {name=l221 lab=ngate}
C {lab_pin.sym} 60 770 0 1 {name=l222 lab=ngate}
C {lab_pin.sym} 60 830 0 1 {name=l223 lab=nbias}
C {lab_pin.sym} 60 800 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 800 0 0 {name=MNG2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 800 0 0 {name=l225 lab=nbias}
C {lab_pin.sym} 260 770 0 1 {name=l226 lab=nbias}
C {lab_pin.sym} 260 830 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 260 800 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 800 0 0 {name=MW1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 800 0 0 {name=l229 lab=w1}
C {lab_pin.sym} 460 770 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 460 830 0 1 {name=l231 lab=w1}
C {lab_pin.sym} 460 800 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 800 0 0 {name=MW2
l=5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 800 0 0 {name=l233 lab=w1}
C {lab_pin.sym} 660 770 0 1 {name=l234 lab=w1}
C {lab_pin.sym} 660 830 0 1 {name=l235 lab=vsw}
C {lab_pin.sym} 660 800 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=MWS
l=5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 800 0 0 {name=l237 lab=nbias}
C {lab_pin.sym} 860 770 0 1 {name=l238 lab=vsw}
C {lab_pin.sym} 860 830 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 860 800 0 1 {name=l240 lab=vss}
T {pin's device and start-up} -200 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 1060 0 0 {name=MNP
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 1060 0 0 {name=l241 lab=ngate}
C {lab_pin.sym} -140 1030 0 1 {name=l242 lab=vbc}
C {lab_pin.sym} -140 1090 0 1 {name=l243 lab=iref}
C {lab_pin.sym} -140 1060 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1060 0 0 {name=MST
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1060 0 0 {name=l245 lab=start}
C {lab_pin.sym} 60 1030 0 1 {name=l246 lab=vbc}
C {lab_pin.sym} 60 1090 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 60 1060 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1060 0 0 {name=MSK
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1060 0 0 {name=l249 lab=rrep}
C {lab_pin.sym} 260 1030 0 1 {name=l250 lab=start}
C {lab_pin.sym} 260 1090 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 260 1060 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1060 0 0 {name=MSC
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1060 0 0 {name=l253 lab=start}
C {lab_pin.sym} 460 1030 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 460 1090 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 460 1060 0 1 {name=l256 lab=vdd}
T {capacitors} -200 1260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -160 1320 0 0 {name=CG
model=cap_cmim
w=36.0e-6
l=36.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -160 1290 0 1 {name=l257 lab=gref}
C {lab_pin.sym} -160 1350 0 1 {name=l258 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 40 1320 0 0 {name=CW
model=cap_cmim
w=14.0e-6
l=14.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 40 1290 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 40 1350 0 1 {name=l260 lab=vsw}
