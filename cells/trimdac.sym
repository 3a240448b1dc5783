v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
B 5 -122.5 -142.5 -117.5 -137.5 {name=pg dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=pc dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=trim0 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=trim1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=trim2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=trim3 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=trim4 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=sel_cmp dir=in}
B 5 117.5 -142.5 122.5 -137.5 {name=iout dir=out}
B 5 117.5 -102.5 122.5 -97.5 {name=icmp dir=out}
P 4 5 -100 -180 100 -180 100 180 -100 180 -100 -180 {}
L 4 0 -200 0 -180 {}
T {vdd} 4 -178 0 0 0.15 0.15 {}
L 4 0 200 0 180 {}
T {vss} 4 166 0 0 0.15 0.15 {}
L 4 -120 -140 -100 -140 {}
T {pg} -96 -146 0 0 0.15 0.15 {}
L 4 -120 -100 -100 -100 {}
T {pc} -96 -106 0 0 0.15 0.15 {}
L 4 -120 -60 -100 -60 {}
T {trim0} -96 -66 0 0 0.15 0.15 {}
L 4 -120 -20 -100 -20 {}
T {trim1} -96 -26 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
T {trim2} -96 14 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
T {trim3} -96 54 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
T {trim4} -96 94 0 0 0.15 0.15 {}
L 4 -120 140 -100 140 {}
T {sel_cmp} -96 134 0 0 0.15 0.15 {}
L 4 120 -140 100 -140 {}
T {iout} 64 -146 0 0 0.15 0.15 {}
L 4 120 -100 100 -100 {}
T {icmp} 64 -106 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 105 -200 0 0 0.2 0.2 {}
