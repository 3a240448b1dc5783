v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
B 5 -82.5 -122.5 -77.5 -117.5 {name=idac dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=trim0 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=trim1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=trim2 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=trim3 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=trim4 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=sel_cmp dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=iout dir=out}
B 5 77.5 17.5 82.5 22.5 {name=icmp dir=out}
P 4 5 -60 -160 60 -160 60 160 -60 160 -60 -160 {}
L 4 0 -180 0 -160 {}
T {vdd} -9 -151 0 0 0.15 0.15 {}
L 4 0 180 0 160 {}
T {vss} -9 139 0 0 0.15 0.15 {}
L 4 -80 -120 -60 -120 {}
T {idac} -55 -126 0 0 0.15 0.15 {}
L 4 -80 -80 -60 -80 {}
T {trim0} -55 -86 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
T {trim1} -55 -46 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {trim2} -55 -6 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {trim3} -55 34 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
T {trim4} -55 74 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
T {sel_cmp} -55 114 0 0 0.15 0.15 {}
L 4 80 -20 60 -20 {}
T {iout} 27 -26 0 0 0.15 0.15 {}
L 4 80 20 60 20 {}
T {icmp} 27 14 0 0 0.15 0.15 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 65 -175 0 0 0.2 0.2 {}
