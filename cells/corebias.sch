v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core bias} 0 -520 0 0 0.4 0.4 {}
T {Typed out by cells/corebias_gen.py. Edit that script, not this file.} 0 -480 0 0 0.2 0.2 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -410 0 0 {name=p2 lab=vss}
C {opin.sym} -300 -380 0 0 {name=p3 lab=ibias}
C {opin.sym} -300 -350 0 0 {name=p4 lab=ncg}
T {PMOS mirror, the ibias line} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MP1 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=ngate}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {ibias unit, 1 uA at 27 C} 190 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MP2 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=ibias}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
T {ibias diode, the unit that every consumer copies} 610 -40 0 0 0.2 0.2 {}
T {beta multiplier pair, weak inversion} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 310 0 0 {name=M1 L=1.5 W=54 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 280 0 1 {name=l9 lab=ngate}
C {lab_pin.sym} 80 310 0 0 {name=l10 lab=ngate}
C {lab_pin.sym} 120 340 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 310 0 1 {name=l12 lab=vss}
T {W/L 36 keeps the inversion coefficient near 0.06 at 1 uA} 190 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 310 0 0 {name=M2A L=1.5 W=54 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 280 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} 500 310 0 0 {name=l14 lab=ngate}
C {lab_pin.sym} 540 340 0 1 {name=l15 lab=degen}
C {lab_pin.sym} 540 310 0 1 {name=l16 lab=vss}
T {eight units of M1, K = 8} 610 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 310 0 0 {name=M2B L=1.5 W=54 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 280 0 1 {name=l17 lab=ibias}
C {lab_pin.sym} 920 310 0 0 {name=l18 lab=ngate}
C {lab_pin.sym} 960 340 0 1 {name=l19 lab=degen}
C {lab_pin.sym} 960 310 0 1 {name=l20 lab=vss}
T {matched unit} 1030 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 310 0 0 {name=M2C L=1.5 W=54 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 280 0 1 {name=l21 lab=ibias}
C {lab_pin.sym} 1340 310 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} 1380 340 0 1 {name=l23 lab=degen}
C {lab_pin.sym} 1380 310 0 1 {name=l24 lab=vss}
T {matched unit} 1450 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=M2D L=1.5 W=54 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l25 lab=ibias}
C {lab_pin.sym} 80 480 0 0 {name=l26 lab=ngate}
C {lab_pin.sym} 120 510 0 1 {name=l27 lab=degen}
C {lab_pin.sym} 120 480 0 1 {name=l28 lab=vss}
T {matched unit} 190 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=M2E L=1.5 W=54 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l29 lab=ibias}
C {lab_pin.sym} 500 480 0 0 {name=l30 lab=ngate}
C {lab_pin.sym} 540 510 0 1 {name=l31 lab=degen}
C {lab_pin.sym} 540 480 0 1 {name=l32 lab=vss}
T {matched unit} 610 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 480 0 0 {name=M2F L=1.5 W=54 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 450 0 1 {name=l33 lab=ibias}
C {lab_pin.sym} 920 480 0 0 {name=l34 lab=ngate}
C {lab_pin.sym} 960 510 0 1 {name=l35 lab=degen}
C {lab_pin.sym} 960 480 0 1 {name=l36 lab=vss}
T {matched unit} 1030 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 480 0 0 {name=M2G L=1.5 W=54 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 450 0 1 {name=l37 lab=ibias}
C {lab_pin.sym} 1340 480 0 0 {name=l38 lab=ngate}
C {lab_pin.sym} 1380 510 0 1 {name=l39 lab=degen}
C {lab_pin.sym} 1380 480 0 1 {name=l40 lab=vss}
T {matched unit} 1450 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 650 0 0 {name=M2H L=1.5 W=54 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 620 0 1 {name=l41 lab=ibias}
C {lab_pin.sym} 80 650 0 0 {name=l42 lab=ngate}
C {lab_pin.sym} 120 680 0 1 {name=l43 lab=degen}
C {lab_pin.sym} 120 650 0 1 {name=l44 lab=vss}
T {matched unit} 190 610 0 0 0.2 0.2 {}
T {degeneration} 0 870 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 960 0 0 {name=R1 W=0.69 L=17.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 930 0 1 {name=l45 lab=degen}
C {lab_pin.sym} 100 990 0 1 {name=l46 lab=res1}
C {lab_pin.sym} 80 960 0 0 {name=l47 lab=vss}
T {8 x 17.6 um at W 0.69, 1 uA = n VT ln 8 / R at 27 C} 190 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 960 0 0 {name=R2 W=0.69 L=17.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 930 0 1 {name=l48 lab=res1}
C {lab_pin.sym} 520 990 0 1 {name=l49 lab=res2}
C {lab_pin.sym} 500 960 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 940 960 0 0 {name=R3 W=0.69 L=17.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 930 0 1 {name=l51 lab=res2}
C {lab_pin.sym} 940 990 0 1 {name=l52 lab=res3}
C {lab_pin.sym} 920 960 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1360 960 0 0 {name=R4 W=0.69 L=17.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 930 0 1 {name=l54 lab=res3}
C {lab_pin.sym} 1360 990 0 1 {name=l55 lab=res4}
C {lab_pin.sym} 1340 960 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 1130 0 0 {name=R5 W=0.69 L=17.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1100 0 1 {name=l57 lab=res4}
C {lab_pin.sym} 100 1160 0 1 {name=l58 lab=res5}
C {lab_pin.sym} 80 1130 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 1130 0 0 {name=R6 W=0.69 L=17.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1100 0 1 {name=l60 lab=res5}
C {lab_pin.sym} 520 1160 0 1 {name=l61 lab=res6}
C {lab_pin.sym} 500 1130 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 940 1130 0 0 {name=R7 W=0.69 L=17.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 1100 0 1 {name=l63 lab=res6}
C {lab_pin.sym} 940 1160 0 1 {name=l64 lab=res7}
C {lab_pin.sym} 920 1130 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1360 1130 0 0 {name=R8 W=0.69 L=17.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 1100 0 1 {name=l66 lab=res7}
C {lab_pin.sym} 1360 1160 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1340 1130 0 0 {name=l68 lab=vss}
T {ncg line} 0 1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1440 0 0 {name=MP3 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1410 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 80 1440 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 120 1470 0 1 {name=l71 lab=ncg}
C {lab_pin.sym} 120 1440 0 1 {name=l72 lab=vdd}
T {ibias unit feeding the ncg diode} 190 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1440 0 0 {name=MNG L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l73 lab=ncg}
C {lab_pin.sym} 500 1440 0 0 {name=l74 lab=ncg}
C {lab_pin.sym} 540 1470 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 540 1440 0 1 {name=l76 lab=vss}
T {long narrow diode, ncg about 0.45 V above an NMOS threshold} 610 1400 0 0 0.2 0.2 {}
T {start-up} 0 1660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1750 0 0 {name=MPU1 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1720 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 80 1750 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 120 1780 0 1 {name=l79 lab=stack1}
C {lab_pin.sym} 120 1750 0 1 {name=l80 lab=vdd}
T {four long devices in series keep the wake pull-up near 0.1 uA} 190 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1750 0 0 {name=MPU2 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1720 0 1 {name=l81 lab=stack1}
C {lab_pin.sym} 500 1750 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 540 1780 0 1 {name=l83 lab=stack2}
C {lab_pin.sym} 540 1750 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 1750 0 0 {name=MPU3 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1720 0 1 {name=l85 lab=stack2}
C {lab_pin.sym} 920 1750 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 960 1780 0 1 {name=l87 lab=stack3}
C {lab_pin.sym} 960 1750 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1750 0 0 {name=MPU4 L=15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1720 0 1 {name=l89 lab=stack3}
C {lab_pin.sym} 1340 1750 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1380 1780 0 1 {name=l91 lab=wake}
C {lab_pin.sym} 1380 1750 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1920 0 0 {name=MX L=1.5 W=27 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1890 0 1 {name=l93 lab=wake}
C {lab_pin.sym} 80 1920 0 0 {name=l94 lab=ngate}
C {lab_pin.sym} 120 1950 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 120 1920 0 1 {name=l96 lab=vss}
T {half of M1 pulls wake low once the core runs} 190 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1920 0 0 {name=MS L=0.75 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1890 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 500 1920 0 0 {name=l98 lab=wake}
C {lab_pin.sym} 540 1950 0 1 {name=l99 lab=ngate}
C {lab_pin.sym} 540 1920 0 1 {name=l100 lab=vss}
T {minimum device kicks ngate from vdd while wake is high} 610 1880 0 0 0.2 0.2 {}
