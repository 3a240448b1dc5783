v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=sum dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=o1 dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=o2 dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=o3 dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=o4 dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=ibias dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=pg dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=pc dir=inout}
P 4 5 -100 -100 100 -100 100 100 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -60 -100 -60 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 -120 60 -100 60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
T {vdd} 4 -98 0 0 0.15 0.15 {}
T {vss} 4 86 0 0 0.15 0.15 {}
T {sum} -96 -66 0 0 0.15 0.15 {}
T {o1} 80 -66 0 0 0.15 0.15 {}
T {o2} 80 -26 0 0 0.15 0.15 {}
T {o3} 80 14 0 0 0.15 0.15 {}
T {o4} 80 54 0 0 0.15 0.15 {}
T {ibias} -96 54 0 0 0.15 0.15 {}
T {pg} -96 -26 0 0 0.15 0.15 {}
T {pc} -96 14 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
