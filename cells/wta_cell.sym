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
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=fb dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=sum dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in}
B 5 97.5 37.5 102.5 42.5 {name=hot dir=out}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 -100 40 -80 40 {}
L 4 80 40 100 40 {}
T {vdd} 4 -78 0 0 0.15 0.15 {}
T {vss} 4 66 0 0 0.15 0.15 {}
T {in} -76 -46 0 0 0.15 0.15 {}
T {fb} 60 -46 0 0 0.15 0.15 {}
T {sum} 52 -6 0 0 0.15 0.15 {}
T {ibias} -76 34 0 0 0.15 0.15 {}
T {hot} 56 34 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
