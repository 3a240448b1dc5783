v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=ibias dir=out}
B 5 77.5 17.5 82.5 22.5 {name=ncg dir=out}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
T {vdd} -9 -51 0 0 0.15 0.15 {}
L 4 0 80 0 60 {}
T {vss} -9 39 0 0 0.15 0.15 {}
L 4 80 -20 60 -20 {}
T {ibias} 20 -26 0 0 0.15 0.15 {}
L 4 80 20 60 20 {}
T {ncg} 34 14 0 0 0.15 0.15 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
