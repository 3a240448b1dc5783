v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Calibration comparator} 0 -520 0 0 0.4 0.4 {}
T {Typed out by cells/calcmp_gen.py. Edit that script, not this file.} 0 -480 0 0 0.2 0.2 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -410 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -380 0 0 {name=p3 lab=in}
C {opin.sym} -300 -350 0 0 {name=p4 lab=cmp}
T {current comparator core} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN1 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=x}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
T {weak lvt PMOS against a standard NMOS holds the trip point at 0.65 to 0.76 V, near the pin voltage} 190 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MP1 L=6 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=x}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 0 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 960 30 0 1 {name=l11 lab=in}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=vss}
T {follower with its bulk on vss, so no isolated p-well is needed} 1030 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 0 {name=MP2 L=0.7 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l13 lab=in}
C {lab_pin.sym} 1340 0 0 0 {name=l14 lab=x}
C {lab_pin.sym} 1380 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1380 0 0 1 {name=l16 lab=in}
T {follower in its own n-well tied to in, wide and short so that it sinks 1 uA near 0.6 V at -40 C} 1450 -40 0 0 0.2 0.2 {}
T {threshold stage, the core inverter skewed high} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 310 0 0 {name=MN3 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 280 0 1 {name=l17 lab=y}
C {lab_pin.sym} 80 310 0 0 {name=l18 lab=x}
C {lab_pin.sym} 120 340 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 310 0 1 {name=l20 lab=vss}
T {twice the core NMOS length, which puts the trip point about halfway up the swing of x} 190 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 310 0 0 {name=MP3 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 280 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 500 310 0 0 {name=l22 lab=x}
C {lab_pin.sym} 540 340 0 1 {name=l23 lab=y}
C {lab_pin.sym} 540 310 0 1 {name=l24 lab=vdd}
T {a third of the core PMOS length} 610 270 0 0 0.2 0.2 {}
T {output buffer} 0 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 590 0 1 {name=l25 lab=z}
C {lab_pin.sym} 80 620 0 0 {name=l26 lab=y}
C {lab_pin.sym} 120 650 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 120 620 0 1 {name=l28 lab=vss}
T {minimum inverter} 190 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 620 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 590 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 500 620 0 0 {name=l30 lab=y}
C {lab_pin.sym} 540 650 0 1 {name=l31 lab=z}
C {lab_pin.sym} 540 620 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 620 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 590 0 1 {name=l33 lab=cmp}
C {lab_pin.sym} 920 620 0 0 {name=l34 lab=z}
C {lab_pin.sym} 960 650 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 960 620 0 1 {name=l36 lab=vss}
T {minimum inverter} 1030 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 620 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 590 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1340 620 0 0 {name=l38 lab=z}
C {lab_pin.sym} 1380 650 0 1 {name=l39 lab=cmp}
C {lab_pin.sym} 1380 620 0 1 {name=l40 lab=vdd}
