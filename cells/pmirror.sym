v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=sum dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=o1 dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=o2 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=o3 dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=o4 dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=idac dir=inout}
P 4 5 -60 -120 60 -120 60 120 -60 120 -60 -120 {}
L 4 0 -140 0 -120 {}
T {vdd} -9 -111 0 0 0.15 0.15 {}
L 4 0 140 0 120 {}
T {vss} -9 99 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {sum} -55 -6 0 0 0.15 0.15 {}
L 4 80 -80 60 -80 {}
T {o1} 41 -86 0 0 0.15 0.15 {}
L 4 80 -40 60 -40 {}
T {o2} 41 -46 0 0 0.15 0.15 {}
L 4 80 0 60 0 {}
T {o3} 41 -6 0 0 0.15 0.15 {}
L 4 80 40 60 40 {}
T {o4} 41 34 0 0 0.15 0.15 {}
L 4 80 80 60 80 {}
T {idac} 27 74 0 0 0.15 0.15 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 65 -135 0 0 0.2 0.2 {}
