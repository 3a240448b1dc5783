v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=cmp dir=out}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
T {vdd} -9 -31 0 0 0.15 0.15 {}
L 4 0 60 0 40 {}
T {vss} -9 19 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {in} -55 -6 0 0 0.15 0.15 {}
L 4 80 0 60 0 {}
T {cmp} 34 -6 0 0 0.15 0.15 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
