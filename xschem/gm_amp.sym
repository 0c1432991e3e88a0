v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rail dir=in}
T {rail} -75 -24 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=rrep dir=in}
T {rrep} -75 -4 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vcm dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=nbias dir=in}
T {vcm} -75 16 0 0 0.2 0.2 {}
T {nbias} -75 36 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out}
T {out} 75 -24 0 1 0.2 0.2 {}
L 4 -40 -70 -40 -50 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=vdd dir=inout}
T {vdd} -37 -46 0 0 0.2 0.2 {}
L 4 -40 50 -40 70 {}
B 5 -42.5 67.5 -37.5 72.5 {name=vss dir=inout}
T {vss} -37 34 0 0 0.2 0.2 {}
T {@symname} -80 -90 0 0 0.25 0.25 {}
T {@name} -80 74 0 0 0.25 0.25 {}
