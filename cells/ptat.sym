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
B 5 57.5 -2.5 62.5 2.5 {name=iout dir=out}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 40 0 60 0 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {iout} 15 -15 0 0 0.15 0.15 {}
