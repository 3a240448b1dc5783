v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WTA input cell} 0 -760 0 0 0.5 0.5 {}
T {input mirror} 0 -120 0 0 0.3 0.3 {}
T {diode, 72 um2 for about 0.6% ratio sigma} 60 40 0 0 0.15 0.15 {}
T {copy A to fb, unit of the diode} 260 40 0 0 0.15 0.15 {}
T {copy B, 10% wider so the winner regulates through its switch} 460 40 0 0 0.15 0.15 {}
T {switch, L=2 keeps g_on low and passes 20 uA at ss_cold} 460 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1 L=6 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=6 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=fb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M3 L=6 W=13.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=src}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=M4 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -190 0 1 {name=l13 lab=sum}
C {lab_pin.sym} 480 -160 0 0 {name=l14 lab=out}
C {lab_pin.sym} 520 -130 0 1 {name=l15 lab=src}
C {lab_pin.sym} 520 -160 0 1 {name=l16 lab=vss}
T {current comparator} 0 -420 0 0 0.3 0.3 {}
T {lvt pair: Vtn + |Vtp| = 1.18 V at ss, -40 C} 60 -260 0 0 0.15 0.15 {}
T {inverter, L=0.75 keeps the loop fast at 5 uA} 60 -245 0 0 0.15 0.15 {}
T {feedback pair, standard Vt so a losing} 260 -260 0 0 0.15 0.15 {}
T {output clamps near vss and its switch stays off} 260 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -340 0 0 {name=M5 L=0.75 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -370 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 80 -340 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 120 -310 0 1 {name=l19 lab=out}
C {lab_pin.sym} 120 -340 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=M6 L=0.75 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l21 lab=out}
C {lab_pin.sym} 80 -200 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 120 -170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 120 -200 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -340 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -370 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 280 -340 0 0 {name=l26 lab=out}
C {lab_pin.sym} 320 -310 0 1 {name=l27 lab=fb}
C {lab_pin.sym} 320 -340 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l29 lab=fb}
C {lab_pin.sym} 280 -200 0 0 {name=l30 lab=out}
C {lab_pin.sym} 320 -170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l32 lab=vdd}
T {Miller capacitor, 1.12 pF, with a 35 kohm zero} 660 -420 0 0 0.15 0.15 {}
T {sized over both passive corners; a larger R} 660 -405 0 0 0.15 0.15 {}
T {raises the loop gain above the zero at 20 uA} 660 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=C1 W=20 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=l33 lab=fb}
C {lab_pin.sym} 700 -270 0 1 {name=l34 lab=zero}
C {sky130_fd_pr/res_high_po.sym} 800 -300 0 0 {name=R1 W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -330 0 1 {name=l35 lab=zero}
C {lab_pin.sym} 800 -270 0 1 {name=l36 lab=out}
C {lab_pin.sym} 780 -300 0 0 {name=l37 lab=vss}
T {switch detector and flag} 0 -640 0 0 0.3 0.3 {}
T {detector, the switch's type and length} 60 -530 0 0 0.15 0.15 {}
T {load, 0.2 uA from the ibias line} 260 -700 0 0 0.15 0.15 {}
T {long-channel flag inverter} 460 -700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -560 0 0 {name=M9 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -590 0 1 {name=l38 lab=det}
C {lab_pin.sym} 80 -560 0 0 {name=l39 lab=out}
C {lab_pin.sym} 120 -530 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 120 -560 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -640 0 0 {name=M10 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -670 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 280 -640 0 0 {name=l43 lab=ibias}
C {lab_pin.sym} 320 -610 0 1 {name=l44 lab=det}
C {lab_pin.sym} 320 -640 0 1 {name=l45 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -640 0 0 {name=M11 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -670 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 480 -640 0 0 {name=l47 lab=det}
C {lab_pin.sym} 520 -610 0 1 {name=l48 lab=hot}
C {lab_pin.sym} 520 -640 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -520 0 0 {name=M12 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -550 0 1 {name=l50 lab=hot}
C {lab_pin.sym} 480 -520 0 0 {name=l51 lab=det}
C {lab_pin.sym} 520 -490 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 520 -520 0 1 {name=l53 lab=vss}
C {iopin.sym} -200 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -640 0 0 {name=p3 lab=in}
C {iopin.sym} -200 -610 0 0 {name=p4 lab=fb}
C {iopin.sym} -200 -580 0 0 {name=p5 lab=sum}
C {ipin.sym} -200 -550 0 0 {name=p6 lab=ibias}
C {opin.sym} -200 -520 0 0 {name=p7 lab=hot}
