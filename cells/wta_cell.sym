v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=fb dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=sum dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=ibias dir=in}
B 5 77.5 37.5 82.5 42.5 {name=hot dir=out}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
L 4 0 -100 0 -80 {}
T {vdd} -9 -71 0 0 0.15 0.15 {}
L 4 0 100 0 80 {}
T {vss} -9 59 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {in} -55 -26 0 0 0.15 0.15 {}
L 4 80 -40 60 -40 {}
T {fb} 41 -46 0 0 0.15 0.15 {}
L 4 80 0 60 0 {}
T {sum} 34 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {ibias} -55 14 0 0 0.15 0.15 {}
L 4 80 40 60 40 {}
T {hot} 34 34 0 0 0.15 0.15 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
