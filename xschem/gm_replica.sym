v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 60 0 80 0 {}
L 4 -80 0 -60 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=rrep dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vcm dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=rail dir=inout}
T {rrep} 5 -36 0 0 0.2 0.2 {}
T {vcm} 55 -6 0 1 0.2 0.2 {}
T {vss} 5 22 0 0 0.2 0.2 {}
T {rail} -55 -6 0 0 0.2 0.2 {}
T {@symname} -50 -80 0 0 0.25 0.25 {}
T {@name} -50 64 0 0 0.25 0.25 {}
