v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WTA input cell} 0 -520 0 0 0.4 0.4 {}
T {Typed out by cells/wta_cell_gen.py. Edit that script, not this file.} 0 -480 0 0 0.2 0.2 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -380 0 0 {name=p3 lab=in}
C {iopin.sym} -300 -350 0 0 {name=p4 lab=fb}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=sum}
C {ipin.sym} -300 -290 0 0 {name=p6 lab=ibias}
C {opin.sym} -300 -260 0 0 {name=p7 lab=hot}
T {input mirror} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1 L=6 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
T {diode, 72 um2 for about 0.6% ratio sigma} 190 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2 L=6 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=fb}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {copy A to fb, unit of the diode} 610 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=M3 L=6 W=13.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=src}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 960 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=vss}
T {copy B, 10% wider so the winner regulates through its switch} 1030 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 0 0 0 {name=M4 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l13 lab=sum}
C {lab_pin.sym} 1340 0 0 0 {name=l14 lab=out}
C {lab_pin.sym} 1380 30 0 1 {name=l15 lab=src}
C {lab_pin.sym} 1380 0 0 1 {name=l16 lab=vss}
T {switch, W/L=1 keeps g_on low, and the small gate keeps the load on out and the loop gain above crossover low; lvt keeps its gate drive inside the dead zone at 20 uA and 125 C} 1450 -40 0 0 0.2 0.2 {}
T {current comparator} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 310 0 0 {name=M5 L=0.75 W=1.25 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 280 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 80 310 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 120 340 0 1 {name=l19 lab=out}
C {lab_pin.sym} 120 310 0 1 {name=l20 lab=vdd}
T {lvt inverter, Vtn + |Vtp| = 1.18 V at ss, -40 C; W=1.25 L=0.75 gives the gm that keeps the zero below crossover at 5 uA cold, within the power row} 190 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 310 0 0 {name=M6 L=0.75 W=1.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 280 0 1 {name=l21 lab=out}
C {lab_pin.sym} 500 310 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 540 340 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 310 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 310 0 0 {name=M7 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 280 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 920 310 0 0 {name=l26 lab=out}
C {lab_pin.sym} 960 340 0 1 {name=l27 lab=fb}
C {lab_pin.sym} 960 310 0 1 {name=l28 lab=vss}
T {weak follower, L=4: a regulating winner drives out to about a threshold above fb at 125 C and 1.6 V, and the follower current would add to copy A} 1030 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 310 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 280 0 1 {name=l29 lab=fb}
C {lab_pin.sym} 1340 310 0 0 {name=l30 lab=out}
C {lab_pin.sym} 1380 340 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1380 310 0 1 {name=l32 lab=vdd}
T {standard Vt so a losing output clamps near vss and its switch stays off} 1450 270 0 0 0.2 0.2 {}
T {Miller network, sized over both passive corners} 0 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 620 0 0 {name=C1 W=22 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 100 590 0 1 {name=l33 lab=fb}
C {lab_pin.sym} 100 650 0 1 {name=l34 lab=zero}
T {1.23 pF} 190 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 620 0 0 {name=R1 W=0.35 L=23 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 590 0 1 {name=l35 lab=zero}
C {lab_pin.sym} 520 650 0 1 {name=l36 lab=out}
C {lab_pin.sym} 500 620 0 0 {name=l37 lab=vss}
T {23 kohm zero, set on the extracted core for 10 dB of gain margin at 20 uA at ss, -40 C on either supply, and 45 deg at 5 uA at ss_cold_lowrc} 610 580 0 0 0.2 0.2 {}
T {switch detector and flag} 0 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 930 0 0 {name=M9 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 900 0 1 {name=l38 lab=det}
C {lab_pin.sym} 80 930 0 0 {name=l39 lab=out}
C {lab_pin.sym} 120 960 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 120 930 0 1 {name=l41 lab=vss}
T {detector, the switch type and size} 190 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 930 0 0 {name=M10 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 900 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 500 930 0 0 {name=l43 lab=ibias}
C {lab_pin.sym} 540 960 0 1 {name=l44 lab=det}
C {lab_pin.sym} 540 930 0 1 {name=l45 lab=vdd}
T {load, 0.2 uA from the ibias line} 610 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 930 0 0 {name=M11 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 900 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 920 930 0 0 {name=l47 lab=det}
C {lab_pin.sym} 960 960 0 1 {name=l48 lab=hot}
C {lab_pin.sym} 960 930 0 1 {name=l49 lab=vdd}
T {long-channel flag inverter} 1030 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 930 0 0 {name=M12 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 900 0 1 {name=l50 lab=hot}
C {lab_pin.sym} 1340 930 0 0 {name=l51 lab=det}
C {lab_pin.sym} 1380 960 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1380 930 0 1 {name=l53 lab=vss}
