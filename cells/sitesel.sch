v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Site and reference select} 0 -520 0 0 0.4 0.4 {}
T {Typed out by cells/sitesel_gen.py. Edit that script, not this file.} 0 -480 0 0 0.2 0.2 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -410 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -380 0 0 {name=p3 lab=site}
C {iopin.sym} -300 -350 0 0 {name=p4 lab=ical}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=in}
C {ipin.sym} -300 -290 0 0 {name=p6 lab=sel_ref}
T {site to cell input, on while sel_ref is low} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MSN1 L=0.15 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=site}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=selb}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=in}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
T {lvt pair, about 15 mV at 20 uA at ss -40 C} 190 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MSP1 L=0.35 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=in}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=sel_ref}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=site}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
T {site to dump, on while sel_ref is high} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 310 0 0 {name=MSN2 L=0.15 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 280 0 1 {name=l9 lab=site}
C {lab_pin.sym} 80 310 0 0 {name=l10 lab=sel_ref}
C {lab_pin.sym} 120 340 0 1 {name=l11 lab=dump}
C {lab_pin.sym} 120 310 0 1 {name=l12 lab=vss}
T {same pair} 190 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 310 0 0 {name=MSP2 L=0.35 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 280 0 1 {name=l13 lab=dump}
C {lab_pin.sym} 500 310 0 0 {name=l14 lab=selb}
C {lab_pin.sym} 540 340 0 1 {name=l15 lab=site}
C {lab_pin.sym} 540 310 0 1 {name=l16 lab=vdd}
T {reference to dump, on while sel_ref is low} 0 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 620 0 0 {name=MSN3 L=0.15 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 590 0 1 {name=l17 lab=ical}
C {lab_pin.sym} 80 620 0 0 {name=l18 lab=selb}
C {lab_pin.sym} 120 650 0 1 {name=l19 lab=dump}
C {lab_pin.sym} 120 620 0 1 {name=l20 lab=vss}
T {same pair} 190 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 620 0 0 {name=MSP3 L=0.35 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 590 0 1 {name=l21 lab=dump}
C {lab_pin.sym} 500 620 0 0 {name=l22 lab=sel_ref}
C {lab_pin.sym} 540 650 0 1 {name=l23 lab=ical}
C {lab_pin.sym} 540 620 0 1 {name=l24 lab=vdd}
T {reference to cell input, on while sel_ref is high} 0 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 930 0 0 {name=MSN4 L=0.15 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 900 0 1 {name=l25 lab=ical}
C {lab_pin.sym} 80 930 0 0 {name=l26 lab=sel_ref}
C {lab_pin.sym} 120 960 0 1 {name=l27 lab=in}
C {lab_pin.sym} 120 930 0 1 {name=l28 lab=vss}
T {same pair} 190 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 930 0 0 {name=MSP4 L=0.35 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 900 0 1 {name=l29 lab=in}
C {lab_pin.sym} 500 930 0 0 {name=l30 lab=selb}
C {lab_pin.sym} 540 960 0 1 {name=l31 lab=ical}
C {lab_pin.sym} 540 930 0 1 {name=l32 lab=vdd}
T {dump diode and select inverter} 0 1150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1240 0 0 {name=MDUMP L=3 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1210 0 1 {name=l33 lab=dump}
C {lab_pin.sym} 80 1240 0 0 {name=l34 lab=dump}
C {lab_pin.sym} 120 1270 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 120 1240 0 1 {name=l36 lab=vss}
T {same as the wta_cell input diode} 190 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1240 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1210 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 500 1240 0 0 {name=l38 lab=sel_ref}
C {lab_pin.sym} 540 1270 0 1 {name=l39 lab=selb}
C {lab_pin.sym} 540 1240 0 1 {name=l40 lab=vdd}
T {sel_ref inverter} 610 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1240 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1210 0 1 {name=l41 lab=selb}
C {lab_pin.sym} 920 1240 0 0 {name=l42 lab=sel_ref}
C {lab_pin.sym} 960 1270 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 960 1240 0 1 {name=l44 lab=vss}
