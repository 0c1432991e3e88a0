v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vcm dir=out}
T {vcm} -75 -14 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 7.5 -97.5 12.5 {name=rrep dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=nbias dir=in}
T {rrep} -75 6 0 0 0.2 0.2 {}
T {nbias} -75 26 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=rail dir=inout}
T {rail} 75 -14 0 1 0.2 0.2 {}
L 4 -40 -60 -40 -40 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=vdd dir=inout}
T {vdd} -37 -36 0 0 0.2 0.2 {}
L 4 -40 40 -40 60 {}
B 5 -42.5 57.5 -37.5 62.5 {name=vss dir=inout}
T {vss} -37 24 0 0 0.2 0.2 {}
T {@symname} -80 -80 0 0 0.25 0.25 {}
T {@name} -80 64 0 0 0.25 0.25 {}
