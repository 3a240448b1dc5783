v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PTAT current cell} -400 -700 0 0 0.4 0.4 {}
T {mirror unit, long L for output resistance} -20 -480 0 0 0.2 0.2 {}
T {The mirror uses the standard pfet_01v8 because the lvt device (Vt near 0.2 V at ff and 125 C) leaves no room for the low-voltage cascode. At ss, 1.6 V and -40 C pgate still gives the K devices about 0.3 V.} -400 -800 0 0 0.2 0.2 {}
T {five units, site current is five times the core branch} 380 -480 0 0 0.2 0.2 {}
T {four long devices in series keep the wake pull-up near 0.2 uA} 1380 -480 0 0 0.2 0.2 {}
T {lvt cascodes hold every mirror drain at the same voltage} -20 -260 0 0 0.2 0.2 {}
T {output cascode, five core cascodes wide} 380 -260 0 0 0.2 0.2 {}
T {narrow long diode puts the cascode gate one mirror saturation below the mirror drains} 580 -260 0 0 0.2 0.2 {}
T {unit of the 1:8 pair, W/L 72 keeps the inversion coefficient below 0.1} -20 60 0 0 0.2 0.2 {}
T {eight units of M1, ratio K = 8} 180 60 0 0 0.2 0.2 {}
T {sixth of M1 biases the cascode diode} 1780 60 0 0 0.2 0.2 {}
T {half of M1 pulls wake low once the core runs} 1980 -60 0 0 0.2 0.2 {}
T {minimum device kicks ngate from vdd while wake is high} 2180 60 0 0 0.2 0.2 {}
T {res_high_po, 4 x 17.6 um at W 0.69 sets I = VT ln 8 / R} -20 360 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -540 0 0 {name=p3 lab=iout}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M3 L=3 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=leg1}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M4 L=3 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=leg2}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M5A L=3 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 420 -370 0 1 {name=l11 lab=mirror}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M5B L=3 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 620 -370 0 1 {name=l15 lab=mirror}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M5C L=3 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 820 -370 0 1 {name=l19 lab=mirror}
C {lab_pin.sym} 820 -400 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M5D L=3 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 1020 -370 0 1 {name=l23 lab=mirror}
C {lab_pin.sym} 1020 -400 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M5E L=3 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l118 lab=pgate}
C {lab_pin.sym} 1220 -370 0 1 {name=l119 lab=mirror}
C {lab_pin.sym} 1220 -400 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=MPU1 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1420 -370 0 1 {name=l27 lab=stack1}
C {lab_pin.sym} 1420 -400 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MPU2 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l29 lab=stack1}
C {lab_pin.sym} 1580 -400 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1620 -370 0 1 {name=l31 lab=stack2}
C {lab_pin.sym} 1620 -400 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MPU3 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l33 lab=stack2}
C {lab_pin.sym} 1780 -400 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1820 -370 0 1 {name=l35 lab=stack3}
C {lab_pin.sym} 1820 -400 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MPU4 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l37 lab=stack3}
C {lab_pin.sym} 1980 -400 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 2020 -370 0 1 {name=l39 lab=wake}
C {lab_pin.sym} 2020 -400 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3C L=0.75 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l41 lab=leg1}
C {lab_pin.sym} -20 -200 0 0 {name=l42 lab=cascode}
C {lab_pin.sym} 20 -170 0 1 {name=l43 lab=ngate}
C {lab_pin.sym} 20 -200 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M4C L=0.75 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l45 lab=leg2}
C {lab_pin.sym} 180 -200 0 0 {name=l46 lab=cascode}
C {lab_pin.sym} 220 -170 0 1 {name=l47 lab=pgate}
C {lab_pin.sym} 220 -200 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M6 L=0.75 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l49 lab=mirror}
C {lab_pin.sym} 380 -200 0 0 {name=l50 lab=cascode}
C {lab_pin.sym} 420 -170 0 1 {name=l51 lab=iout}
C {lab_pin.sym} 420 -200 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MCB L=16 W=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l54 lab=cascode}
C {lab_pin.sym} 620 -170 0 1 {name=l55 lab=cascode}
C {lab_pin.sym} 620 -200 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1.5 W=108 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l57 lab=ngate}
C {lab_pin.sym} -20 0 0 0 {name=l58 lab=ngate}
C {lab_pin.sym} 20 30 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2A L=1.5 W=108 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l61 lab=pgate}
C {lab_pin.sym} 180 0 0 0 {name=l62 lab=ngate}
C {lab_pin.sym} 220 30 0 1 {name=l63 lab=degen}
C {lab_pin.sym} 220 0 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2B L=1.5 W=108 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l65 lab=pgate}
C {lab_pin.sym} 380 0 0 0 {name=l66 lab=ngate}
C {lab_pin.sym} 420 30 0 1 {name=l67 lab=degen}
C {lab_pin.sym} 420 0 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2C L=1.5 W=108 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l69 lab=pgate}
C {lab_pin.sym} 580 0 0 0 {name=l70 lab=ngate}
C {lab_pin.sym} 620 30 0 1 {name=l71 lab=degen}
C {lab_pin.sym} 620 0 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2D L=1.5 W=108 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l73 lab=pgate}
C {lab_pin.sym} 780 0 0 0 {name=l74 lab=ngate}
C {lab_pin.sym} 820 30 0 1 {name=l75 lab=degen}
C {lab_pin.sym} 820 0 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M2E L=1.5 W=108 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l77 lab=pgate}
C {lab_pin.sym} 980 0 0 0 {name=l78 lab=ngate}
C {lab_pin.sym} 1020 30 0 1 {name=l79 lab=degen}
C {lab_pin.sym} 1020 0 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2F L=1.5 W=108 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l81 lab=pgate}
C {lab_pin.sym} 1180 0 0 0 {name=l82 lab=ngate}
C {lab_pin.sym} 1220 30 0 1 {name=l83 lab=degen}
C {lab_pin.sym} 1220 0 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M2G L=1.5 W=108 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l85 lab=pgate}
C {lab_pin.sym} 1380 0 0 0 {name=l86 lab=ngate}
C {lab_pin.sym} 1420 30 0 1 {name=l87 lab=degen}
C {lab_pin.sym} 1420 0 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M2H L=1.5 W=108 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l89 lab=pgate}
C {lab_pin.sym} 1580 0 0 0 {name=l90 lab=ngate}
C {lab_pin.sym} 1620 30 0 1 {name=l91 lab=degen}
C {lab_pin.sym} 1620 0 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MB L=1.5 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l93 lab=cascode}
C {lab_pin.sym} 1780 0 0 0 {name=l94 lab=ngate}
C {lab_pin.sym} 1820 30 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -120 0 0 {name=MX L=1.5 W=54 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -150 0 1 {name=l97 lab=wake}
C {lab_pin.sym} 1980 -120 0 0 {name=l98 lab=ngate}
C {lab_pin.sym} 2020 -90 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2020 -120 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MS L=0.75 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l102 lab=wake}
C {lab_pin.sym} 2220 30 0 1 {name=l103 lab=ngate}
C {lab_pin.sym} 2220 0 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1 W=0.69 L=17.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l105 lab=degen}
C {lab_pin.sym} 0 330 0 1 {name=l106 lab=res1}
C {lab_pin.sym} -20 300 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R2 W=0.69 L=17.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 1 {name=l108 lab=res1}
C {lab_pin.sym} 200 330 0 1 {name=l109 lab=res2}
C {lab_pin.sym} 180 300 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R3 W=0.69 L=17.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 1 {name=l111 lab=res2}
C {lab_pin.sym} 400 330 0 1 {name=l112 lab=res3}
C {lab_pin.sym} 380 300 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R4 W=0.69 L=17.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 1 {name=l114 lab=res3}
C {lab_pin.sym} 600 330 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l116 lab=vss}
