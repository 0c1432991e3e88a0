v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=rail}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=rrep}
C {opin.sym} -400 -180 0 0 {name=p5 lab=vcm}
C {ipin.sym} -380 -150 0 0 {name=p5b lab=nbias}
C {gm_replica.sym} -100 100 0 0 {name=xreplica}
C {lab_pin.sym} -100 40 0 1 {name=p6 lab=rrep}
C {lab_pin.sym} -20 100 0 1 {name=p7 lab=vcm}
C {lab_pin.sym} -100 160 0 1 {name=p8 lab=vss}
C {lab_pin.sym} -180 100 0 0 {name=p8r lab=rail}
C {gm_amp.sym} 200 100 0 0 {name=xamp}
C {lab_pin.sym} 100 80 0 0 {name=p9 lab=rail}
C {lab_pin.sym} 100 100 0 0 {name=p10 lab=rrep}
C {lab_pin.sym} 100 120 0 0 {name=p11 lab=vcm}
C {lab_pin.sym} 100 140 0 0 {name=p11b lab=nbias}
C {lab_pin.sym} 300 80 0 1 {name=p12 lab=out}
C {lab_pin.sym} 160 30 0 1 {name=p13 lab=vdd}
C {lab_pin.sym} 160 170 0 1 {name=p14 lab=vss}
T {pass device} 380 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -100 0 0 {name=MPASS
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 -130 0 1 {name=p15 lab=vdd}
C {lab_pin.sym} 440 -70 0 1 {name=p16 lab=rail}
C {lab_pin.sym} 400 -100 0 0 {name=p17 lab=out}
C {lab_pin.sym} 440 -100 0 1 {name=p18 lab=vdd}
T {dummy at the row end} 580 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -100 0 0 {name=MD1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -130 0 1 {name=p19 lab=rail}
C {lab_pin.sym} 640 -70 0 1 {name=p20 lab=rail}
C {lab_pin.sym} 600 -100 0 0 {name=p21 lab=vdd}
C {lab_pin.sym} 640 -100 0 1 {name=p22 lab=vdd}
T {compensation, bottom plate on the amplifier output} 780 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 820 -100 0 0 {name=CC
model=cap_cmim
w=24.5e-6
l=24.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 820 -130 0 1 {name=p23 lab=vdd}
C {lab_pin.sym} 820 -70 0 1 {name=p24 lab=out}
