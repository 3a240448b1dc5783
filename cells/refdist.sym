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
B 5 -82.5 -82.5 -77.5 -77.5 {name=iref dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=sel_ref dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=ical1 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=ical2 dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=ical3 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=ical4 dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=icmp dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=ncg dir=in}
B 5 77.5 77.5 82.5 82.5 {name=refok dir=out}
P 4 5 -60 -120 60 -120 60 120 -60 120 -60 -120 {}
L 4 0 -140 0 -120 {}
T {vdd} -9 -111 0 0 0.15 0.15 {}
L 4 0 140 0 120 {}
T {vss} -9 99 0 0 0.15 0.15 {}
L 4 -80 -80 -60 -80 {}
T {iref} -55 -86 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
T {sel_ref} -55 -46 0 0 0.15 0.15 {}
L 4 80 -80 60 -80 {}
T {ical1} 20 -86 0 0 0.15 0.15 {}
L 4 80 -40 60 -40 {}
T {ical2} 20 -46 0 0 0.15 0.15 {}
L 4 80 0 60 0 {}
T {ical3} 20 -6 0 0 0.15 0.15 {}
L 4 80 40 60 40 {}
T {ical4} 20 34 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {icmp} -55 -6 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {ibias} -55 34 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
T {ncg} -55 74 0 0 0.15 0.15 {}
L 4 80 80 60 80 {}
T {refok} 20 74 0 0 0.15 0.15 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 65 -135 0 0 0.2 0.2 {}
