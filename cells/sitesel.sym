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
B 5 -82.5 -42.5 -77.5 -37.5 {name=site dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=ical dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=in dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=sel_ref dir=in}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
L 4 0 -100 0 -80 {}
T {vdd} -9 -71 0 0 0.15 0.15 {}
L 4 0 100 0 80 {}
T {vss} -9 59 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
T {site} -55 -46 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {ical} -55 -6 0 0 0.15 0.15 {}
L 4 80 0 60 0 {}
T {in} 41 -6 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {sel_ref} -55 34 0 0 0.15 0.15 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
