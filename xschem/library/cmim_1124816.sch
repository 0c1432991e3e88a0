v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=t}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=b0}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=b1}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=b2}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=b3}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=b4}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=b5}
T {branches of 10 um units, top plates on t; the dummies are shorted} -100 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C0
model=cap_cmim
w=10.0e-6
l=10.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -130 0 1 {name=p8 lab=t}
C {lab_pin.sym} 0 -70 0 1 {name=p9 lab=b0}
C {sg13g2_pr/cap_cmim.sym} 160 -100 0 0 {name=C1
model=cap_cmim
w=10.0e-6
l=10.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 160 -130 0 1 {name=p10 lab=t}
C {lab_pin.sym} 160 -70 0 1 {name=p11 lab=b1}
C {sg13g2_pr/cap_cmim.sym} 320 -100 0 0 {name=C2
model=cap_cmim
w=10.0e-6
l=10.0e-6
m=2
spiceprefix=X
}
C {lab_pin.sym} 320 -130 0 1 {name=p12 lab=t}
C {lab_pin.sym} 320 -70 0 1 {name=p13 lab=b2}
C {sg13g2_pr/cap_cmim.sym} 480 -100 0 0 {name=C3
model=cap_cmim
w=10.0e-6
l=10.0e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} 480 -130 0 1 {name=p14 lab=t}
C {lab_pin.sym} 480 -70 0 1 {name=p15 lab=b3}
C {sg13g2_pr/cap_cmim.sym} 640 -100 0 0 {name=C4
model=cap_cmim
w=10.0e-6
l=10.0e-6
m=8
spiceprefix=X
}
C {lab_pin.sym} 640 -130 0 1 {name=p16 lab=t}
C {lab_pin.sym} 640 -70 0 1 {name=p17 lab=b4}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=C5
model=cap_cmim
w=10.0e-6
l=10.0e-6
m=16
spiceprefix=X
}
C {lab_pin.sym} 800 -130 0 1 {name=p18 lab=t}
C {lab_pin.sym} 800 -70 0 1 {name=p19 lab=b5}
