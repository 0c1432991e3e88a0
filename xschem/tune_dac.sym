v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -50 -80 -50 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=iref dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=rrep dir=out}
B 5 97.5 37.5 102.5 42.5 {name=nbias dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=code0 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=code1 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=code2 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=code3 dir=in}
T {iref} -75 -56 0 0 0.2 0.2 {}
T {code0} -75 -16 0 0 0.2 0.2 {}
T {code1} -75 4 0 0 0.2 0.2 {}
T {code2} -75 24 0 0 0.2 0.2 {}
T {code3} -75 44 0 0 0.2 0.2 {}
T {rrep} 75 -6 0 1 0.2 0.2 {}
T {nbias} 75 34 0 1 0.2 0.2 {}
T {vdd} 5 -76 0 0 0.2 0.2 {}
T {vss} 5 62 0 0 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.25 0.25 {}
T {@name} -40 104 0 0 0.25 0.25 {}
