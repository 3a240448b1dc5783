v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim DAC, output copy of I_MAX} 0 -520 0 0 0.4 0.4 {}
T {Typed out by cells/trimdac_gen.py. Edit that script, not this file.} 0 -480 0 0 0.2 0.2 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -410 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -380 0 0 {name=p3 lab=idac}
C {ipin.sym} -300 -350 0 0 {name=p4 lab=trim0}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=trim1}
C {ipin.sym} -300 -290 0 0 {name=p6 lab=trim2}
C {ipin.sym} -300 -260 0 0 {name=p7 lab=trim3}
C {ipin.sym} -300 -230 0 0 {name=p8 lab=trim4}
C {ipin.sym} -300 -200 0 0 {name=p9 lab=sel_cmp}
C {opin.sym} -300 -170 0 0 {name=p10 lab=iout}
C {opin.sym} -300 -140 0 0 {name=p11 lab=icmp}
T {re-mirror: NMOS input with a self-biased low-voltage cascode, copied into pgd} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R1 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 1 {name=l1 lab=idac}
C {lab_pin.sym} 100 30 0 1 {name=l2 lab=ngate}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=vss}
T {about 11 kohm: the drop sets the units 0.2 to 0.35 V and needs no bias} 190 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M1 L=4 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l4 lab=nd}
C {lab_pin.sym} 500 0 0 0 {name=l5 lab=ngate}
C {lab_pin.sym} 540 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l7 lab=vss}
T {input units, lvt keeps idac near the fb lines} 610 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 0 0 0 {name=M2 L=2 W=96 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l8 lab=ngate}
C {lab_pin.sym} 920 0 0 0 {name=l9 lab=idac}
C {lab_pin.sym} 960 30 0 1 {name=l10 lab=nd}
C {lab_pin.sym} 960 0 0 1 {name=l11 lab=vss}
T {cascode, wide and L=2 so its drain voltage barely moves it} 1030 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 0 0 0 {name=M3 L=4 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l12 lab=nc}
C {lab_pin.sym} 1340 0 0 0 {name=l13 lab=ngate}
C {lab_pin.sym} 1380 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1380 0 0 1 {name=l15 lab=vss}
T {copy, the same pair} 1450 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 0 0 0 {name=M4 L=2 W=96 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l16 lab=pgd}
C {lab_pin.sym} 1760 0 0 0 {name=l17 lab=idac}
C {lab_pin.sym} 1800 30 0 1 {name=l18 lab=nc}
C {lab_pin.sym} 1800 0 0 1 {name=l19 lab=vss}
T {PMOS diode, low-voltage cascode} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 310 0 0 {name=M5 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 280 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 80 310 0 0 {name=l21 lab=pgd}
C {lab_pin.sym} 120 340 0 1 {name=l22 lab=da}
C {lab_pin.sym} 120 310 0 1 {name=l23 lab=vdd}
T {diode units, lvt W/L 20 for a knee near 0.25 V} 190 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 310 0 0 {name=M6 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 280 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 500 310 0 0 {name=l25 lab=pgd}
C {lab_pin.sym} 540 340 0 1 {name=l26 lab=da}
C {lab_pin.sym} 540 310 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 310 0 0 {name=M7 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 280 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 920 310 0 0 {name=l29 lab=pgd}
C {lab_pin.sym} 960 340 0 1 {name=l30 lab=da}
C {lab_pin.sym} 960 310 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 310 0 0 {name=M8 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 280 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1340 310 0 0 {name=l33 lab=pgd}
C {lab_pin.sym} 1380 340 0 1 {name=l34 lab=da}
C {lab_pin.sym} 1380 310 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 310 0 0 {name=M9 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 280 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1760 310 0 0 {name=l37 lab=pgd}
C {lab_pin.sym} 1800 340 0 1 {name=l38 lab=da}
C {lab_pin.sym} 1800 310 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 310 0 0 {name=M10 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 280 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2180 310 0 0 {name=l41 lab=pgd}
C {lab_pin.sym} 2220 340 0 1 {name=l42 lab=da}
C {lab_pin.sym} 2220 310 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 310 0 0 {name=M11 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 280 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 2600 310 0 0 {name=l45 lab=pgd}
C {lab_pin.sym} 2640 340 0 1 {name=l46 lab=da}
C {lab_pin.sym} 2640 310 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 310 0 0 {name=M12 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 280 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 3020 310 0 0 {name=l49 lab=pgd}
C {lab_pin.sym} 3060 340 0 1 {name=l50 lab=da}
C {lab_pin.sym} 3060 310 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 480 0 0 {name=M13 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 80 480 0 0 {name=l53 lab=pgd}
C {lab_pin.sym} 120 510 0 1 {name=l54 lab=da}
C {lab_pin.sym} 120 480 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 480 0 0 {name=M14 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 500 480 0 0 {name=l57 lab=pgd}
C {lab_pin.sym} 540 510 0 1 {name=l58 lab=da}
C {lab_pin.sym} 540 480 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 480 0 0 {name=M15 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 450 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 920 480 0 0 {name=l61 lab=pgd}
C {lab_pin.sym} 960 510 0 1 {name=l62 lab=da}
C {lab_pin.sym} 960 480 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 480 0 0 {name=M16 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 450 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1340 480 0 0 {name=l65 lab=pgd}
C {lab_pin.sym} 1380 510 0 1 {name=l66 lab=da}
C {lab_pin.sym} 1380 480 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 480 0 0 {name=M17 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 450 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1760 480 0 0 {name=l69 lab=pgd}
C {lab_pin.sym} 1800 510 0 1 {name=l70 lab=da}
C {lab_pin.sym} 1800 480 0 1 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 480 0 0 {name=M18 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 450 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 2180 480 0 0 {name=l73 lab=pgd}
C {lab_pin.sym} 2220 510 0 1 {name=l74 lab=da}
C {lab_pin.sym} 2220 480 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 480 0 0 {name=M19 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 450 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 2600 480 0 0 {name=l77 lab=pgd}
C {lab_pin.sym} 2640 510 0 1 {name=l78 lab=da}
C {lab_pin.sym} 2640 480 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 480 0 0 {name=M20 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 450 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 3020 480 0 0 {name=l81 lab=pgd}
C {lab_pin.sym} 3060 510 0 1 {name=l82 lab=da}
C {lab_pin.sym} 3060 480 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 650 0 0 {name=M21 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 620 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 80 650 0 0 {name=l85 lab=pgd}
C {lab_pin.sym} 120 680 0 1 {name=l86 lab=da}
C {lab_pin.sym} 120 650 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 650 0 0 {name=M22 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 620 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 500 650 0 0 {name=l89 lab=pgd}
C {lab_pin.sym} 540 680 0 1 {name=l90 lab=da}
C {lab_pin.sym} 540 650 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 650 0 0 {name=M23 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 620 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 920 650 0 0 {name=l93 lab=pgd}
C {lab_pin.sym} 960 680 0 1 {name=l94 lab=da}
C {lab_pin.sym} 960 650 0 1 {name=l95 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 650 0 0 {name=M24 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 620 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1340 650 0 0 {name=l97 lab=pgd}
C {lab_pin.sym} 1380 680 0 1 {name=l98 lab=da}
C {lab_pin.sym} 1380 650 0 1 {name=l99 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 650 0 0 {name=M25 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 620 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1760 650 0 0 {name=l101 lab=pgd}
C {lab_pin.sym} 1800 680 0 1 {name=l102 lab=da}
C {lab_pin.sym} 1800 650 0 1 {name=l103 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 650 0 0 {name=M26 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 620 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 2180 650 0 0 {name=l105 lab=pgd}
C {lab_pin.sym} 2220 680 0 1 {name=l106 lab=da}
C {lab_pin.sym} 2220 650 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 650 0 0 {name=M27 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 620 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 2600 650 0 0 {name=l109 lab=pgd}
C {lab_pin.sym} 2640 680 0 1 {name=l110 lab=da}
C {lab_pin.sym} 2640 650 0 1 {name=l111 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 650 0 0 {name=M28 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 620 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 3020 650 0 0 {name=l113 lab=pgd}
C {lab_pin.sym} 3060 680 0 1 {name=l114 lab=da}
C {lab_pin.sym} 3060 650 0 1 {name=l115 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 820 0 0 {name=M29 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 790 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 80 820 0 0 {name=l117 lab=pgd}
C {lab_pin.sym} 120 850 0 1 {name=l118 lab=da}
C {lab_pin.sym} 120 820 0 1 {name=l119 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 820 0 0 {name=M30 L=2 W=320 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 790 0 1 {name=l120 lab=da}
C {lab_pin.sym} 500 820 0 0 {name=l121 lab=pcd}
C {lab_pin.sym} 540 850 0 1 {name=l122 lab=pgd}
C {lab_pin.sym} 540 820 0 1 {name=l123 lab=vdd}
T {cascode bias pcd} 0 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1130 0 0 {name=M31 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1100 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 80 1130 0 0 {name=l125 lab=pgd}
C {lab_pin.sym} 120 1160 0 1 {name=l126 lab=nr}
C {lab_pin.sym} 120 1130 0 1 {name=l127 lab=vdd}
T {replica unit, 4% of I, so pcd follows the knee as I moves} 190 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1130 0 0 {name=M32 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1100 0 1 {name=l128 lab=nr}
C {lab_pin.sym} 500 1130 0 0 {name=l129 lab=nr}
C {lab_pin.sym} 540 1160 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 540 1130 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 1130 0 0 {name=M33 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 1100 0 1 {name=l132 lab=pcd}
C {lab_pin.sym} 920 1130 0 0 {name=l133 lab=nr}
C {lab_pin.sym} 960 1160 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 960 1130 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1130 0 0 {name=M34 L=4 W=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 1100 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 1340 1130 0 0 {name=l137 lab=pcd}
C {lab_pin.sym} 1380 1160 0 1 {name=l138 lab=pcd}
C {lab_pin.sym} 1380 1130 0 1 {name=l139 lab=vdd}
T {leaves the units 0.2 to 0.37 V over the corners and currents} 1450 1090 0 0 0.2 0.2 {}
T {base branch} 0 1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1440 0 0 {name=M35 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1410 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 80 1440 0 0 {name=l141 lab=pgd}
C {lab_pin.sym} 120 1470 0 1 {name=l142 lab=base_a}
C {lab_pin.sym} 120 1440 0 1 {name=l143 lab=vdd}
T {base, 0.92 of the diode} 190 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1440 0 0 {name=M36 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 500 1440 0 0 {name=l145 lab=pgd}
C {lab_pin.sym} 540 1470 0 1 {name=l146 lab=base_a}
C {lab_pin.sym} 540 1440 0 1 {name=l147 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1440 0 0 {name=M37 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 1410 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 920 1440 0 0 {name=l149 lab=pgd}
C {lab_pin.sym} 960 1470 0 1 {name=l150 lab=base_a}
C {lab_pin.sym} 960 1440 0 1 {name=l151 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1440 0 0 {name=M38 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 1410 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 1340 1440 0 0 {name=l153 lab=pgd}
C {lab_pin.sym} 1380 1470 0 1 {name=l154 lab=base_a}
C {lab_pin.sym} 1380 1440 0 1 {name=l155 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 1440 0 0 {name=M39 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 1410 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 1760 1440 0 0 {name=l157 lab=pgd}
C {lab_pin.sym} 1800 1470 0 1 {name=l158 lab=base_a}
C {lab_pin.sym} 1800 1440 0 1 {name=l159 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1440 0 0 {name=M40 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1410 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 2180 1440 0 0 {name=l161 lab=pgd}
C {lab_pin.sym} 2220 1470 0 1 {name=l162 lab=base_a}
C {lab_pin.sym} 2220 1440 0 1 {name=l163 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 1440 0 0 {name=M41 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 1410 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 2600 1440 0 0 {name=l165 lab=pgd}
C {lab_pin.sym} 2640 1470 0 1 {name=l166 lab=base_a}
C {lab_pin.sym} 2640 1440 0 1 {name=l167 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 1440 0 0 {name=M42 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 1410 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 3020 1440 0 0 {name=l169 lab=pgd}
C {lab_pin.sym} 3060 1470 0 1 {name=l170 lab=base_a}
C {lab_pin.sym} 3060 1440 0 1 {name=l171 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1610 0 0 {name=M43 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1580 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 80 1610 0 0 {name=l173 lab=pgd}
C {lab_pin.sym} 120 1640 0 1 {name=l174 lab=base_a}
C {lab_pin.sym} 120 1610 0 1 {name=l175 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1610 0 0 {name=M44 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1580 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 500 1610 0 0 {name=l177 lab=pgd}
C {lab_pin.sym} 540 1640 0 1 {name=l178 lab=base_a}
C {lab_pin.sym} 540 1610 0 1 {name=l179 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1610 0 0 {name=M45 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 1580 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 920 1610 0 0 {name=l181 lab=pgd}
C {lab_pin.sym} 960 1640 0 1 {name=l182 lab=base_a}
C {lab_pin.sym} 960 1610 0 1 {name=l183 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1610 0 0 {name=M46 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 1580 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 1340 1610 0 0 {name=l185 lab=pgd}
C {lab_pin.sym} 1380 1640 0 1 {name=l186 lab=base_a}
C {lab_pin.sym} 1380 1610 0 1 {name=l187 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 1610 0 0 {name=M47 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 1580 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 1760 1610 0 0 {name=l189 lab=pgd}
C {lab_pin.sym} 1800 1640 0 1 {name=l190 lab=base_a}
C {lab_pin.sym} 1800 1610 0 1 {name=l191 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1610 0 0 {name=M48 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1580 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 2180 1610 0 0 {name=l193 lab=pgd}
C {lab_pin.sym} 2220 1640 0 1 {name=l194 lab=base_a}
C {lab_pin.sym} 2220 1610 0 1 {name=l195 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 1610 0 0 {name=M49 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 1580 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 2600 1610 0 0 {name=l197 lab=pgd}
C {lab_pin.sym} 2640 1640 0 1 {name=l198 lab=base_a}
C {lab_pin.sym} 2640 1610 0 1 {name=l199 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 1610 0 0 {name=M50 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 1580 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 3020 1610 0 0 {name=l201 lab=pgd}
C {lab_pin.sym} 3060 1640 0 1 {name=l202 lab=base_a}
C {lab_pin.sym} 3060 1610 0 1 {name=l203 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1780 0 0 {name=M51 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1750 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 80 1780 0 0 {name=l205 lab=pgd}
C {lab_pin.sym} 120 1810 0 1 {name=l206 lab=base_a}
C {lab_pin.sym} 120 1780 0 1 {name=l207 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1780 0 0 {name=M52 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1750 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} 500 1780 0 0 {name=l209 lab=pgd}
C {lab_pin.sym} 540 1810 0 1 {name=l210 lab=base_a}
C {lab_pin.sym} 540 1780 0 1 {name=l211 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1780 0 0 {name=M53 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 1750 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 920 1780 0 0 {name=l213 lab=pgd}
C {lab_pin.sym} 960 1810 0 1 {name=l214 lab=base_a}
C {lab_pin.sym} 960 1780 0 1 {name=l215 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1780 0 0 {name=M54 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 1750 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 1340 1780 0 0 {name=l217 lab=pgd}
C {lab_pin.sym} 1380 1810 0 1 {name=l218 lab=base_a}
C {lab_pin.sym} 1380 1780 0 1 {name=l219 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 1780 0 0 {name=M55 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 1750 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} 1760 1780 0 0 {name=l221 lab=pgd}
C {lab_pin.sym} 1800 1810 0 1 {name=l222 lab=base_a}
C {lab_pin.sym} 1800 1780 0 1 {name=l223 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1780 0 0 {name=M56 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1750 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 2180 1780 0 0 {name=l225 lab=pgd}
C {lab_pin.sym} 2220 1810 0 1 {name=l226 lab=base_a}
C {lab_pin.sym} 2220 1780 0 1 {name=l227 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 1780 0 0 {name=M57 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 1750 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 2600 1780 0 0 {name=l229 lab=pgd}
C {lab_pin.sym} 2640 1810 0 1 {name=l230 lab=base_a}
C {lab_pin.sym} 2640 1780 0 1 {name=l231 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 1780 0 0 {name=M58 L=2 W=294.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 1750 0 1 {name=l232 lab=base_a}
C {lab_pin.sym} 3020 1780 0 0 {name=l233 lab=pcd}
C {lab_pin.sym} 3060 1810 0 1 {name=l234 lab=bus}
C {lab_pin.sym} 3060 1780 0 1 {name=l235 lab=vdd}
T {bits and half-LSB slice, units in parallel or in series} 0 2000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2090 0 0 {name=M59 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 2060 0 1 {name=l236 lab=vdd}
C {lab_pin.sym} 80 2090 0 0 {name=l237 lab=pgd}
C {lab_pin.sym} 120 2120 0 1 {name=l238 lab=slice_c0s0}
C {lab_pin.sym} 120 2090 0 1 {name=l239 lab=vdd}
T {half LSB, 0.25%, dumped while sel_cmp is high} 190 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2090 0 0 {name=M60 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2060 0 1 {name=l240 lab=slice_c0s0}
C {lab_pin.sym} 500 2090 0 0 {name=l241 lab=pgd}
C {lab_pin.sym} 540 2120 0 1 {name=l242 lab=slice_c0s1}
C {lab_pin.sym} 540 2090 0 1 {name=l243 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 2090 0 0 {name=M61 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 2060 0 1 {name=l244 lab=slice_c0s1}
C {lab_pin.sym} 920 2090 0 0 {name=l245 lab=pgd}
C {lab_pin.sym} 960 2120 0 1 {name=l246 lab=slice_c0s2}
C {lab_pin.sym} 960 2090 0 1 {name=l247 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 2090 0 0 {name=M62 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 2060 0 1 {name=l248 lab=slice_c0s2}
C {lab_pin.sym} 1340 2090 0 0 {name=l249 lab=pgd}
C {lab_pin.sym} 1380 2120 0 1 {name=l250 lab=slice_c0s3}
C {lab_pin.sym} 1380 2090 0 1 {name=l251 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 2090 0 0 {name=M63 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 2060 0 1 {name=l252 lab=slice_c0s3}
C {lab_pin.sym} 1760 2090 0 0 {name=l253 lab=pgd}
C {lab_pin.sym} 1800 2120 0 1 {name=l254 lab=slice_c0s4}
C {lab_pin.sym} 1800 2090 0 1 {name=l255 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 2090 0 0 {name=M64 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 2060 0 1 {name=l256 lab=slice_c0s4}
C {lab_pin.sym} 2180 2090 0 0 {name=l257 lab=pgd}
C {lab_pin.sym} 2220 2120 0 1 {name=l258 lab=slice_c0s5}
C {lab_pin.sym} 2220 2090 0 1 {name=l259 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 2090 0 0 {name=M65 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 2060 0 1 {name=l260 lab=slice_c0s5}
C {lab_pin.sym} 2600 2090 0 0 {name=l261 lab=pgd}
C {lab_pin.sym} 2640 2120 0 1 {name=l262 lab=slice_c0s6}
C {lab_pin.sym} 2640 2090 0 1 {name=l263 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 2090 0 0 {name=M66 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 2060 0 1 {name=l264 lab=slice_c0s6}
C {lab_pin.sym} 3020 2090 0 0 {name=l265 lab=pgd}
C {lab_pin.sym} 3060 2120 0 1 {name=l266 lab=slice_c0s7}
C {lab_pin.sym} 3060 2090 0 1 {name=l267 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2260 0 0 {name=M67 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 2230 0 1 {name=l268 lab=slice_c0s7}
C {lab_pin.sym} 80 2260 0 0 {name=l269 lab=pgd}
C {lab_pin.sym} 120 2290 0 1 {name=l270 lab=slice_c0s8}
C {lab_pin.sym} 120 2260 0 1 {name=l271 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2260 0 0 {name=M68 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2230 0 1 {name=l272 lab=slice_c0s8}
C {lab_pin.sym} 500 2260 0 0 {name=l273 lab=pgd}
C {lab_pin.sym} 540 2290 0 1 {name=l274 lab=slice_c0s9}
C {lab_pin.sym} 540 2260 0 1 {name=l275 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 2260 0 0 {name=M69 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 2230 0 1 {name=l276 lab=slice_c0s9}
C {lab_pin.sym} 920 2260 0 0 {name=l277 lab=pgd}
C {lab_pin.sym} 960 2290 0 1 {name=l278 lab=slice_c0s10}
C {lab_pin.sym} 960 2260 0 1 {name=l279 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 2260 0 0 {name=M70 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 2230 0 1 {name=l280 lab=slice_c0s10}
C {lab_pin.sym} 1340 2260 0 0 {name=l281 lab=pgd}
C {lab_pin.sym} 1380 2290 0 1 {name=l282 lab=slice_c0s11}
C {lab_pin.sym} 1380 2260 0 1 {name=l283 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 2260 0 0 {name=M71 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 2230 0 1 {name=l284 lab=slice_c0s11}
C {lab_pin.sym} 1760 2260 0 0 {name=l285 lab=pgd}
C {lab_pin.sym} 1800 2290 0 1 {name=l286 lab=slice_c0s12}
C {lab_pin.sym} 1800 2260 0 1 {name=l287 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 2260 0 0 {name=M72 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 2230 0 1 {name=l288 lab=slice_c0s12}
C {lab_pin.sym} 2180 2260 0 0 {name=l289 lab=pgd}
C {lab_pin.sym} 2220 2290 0 1 {name=l290 lab=slice_c0s13}
C {lab_pin.sym} 2220 2260 0 1 {name=l291 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 2260 0 0 {name=M73 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 2230 0 1 {name=l292 lab=slice_c0s13}
C {lab_pin.sym} 2600 2260 0 0 {name=l293 lab=pgd}
C {lab_pin.sym} 2640 2290 0 1 {name=l294 lab=slice_c0s14}
C {lab_pin.sym} 2640 2260 0 1 {name=l295 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 2260 0 0 {name=M74 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 2230 0 1 {name=l296 lab=slice_c0s14}
C {lab_pin.sym} 3020 2260 0 0 {name=l297 lab=pgd}
C {lab_pin.sym} 3060 2290 0 1 {name=l298 lab=slice_a}
C {lab_pin.sym} 3060 2260 0 1 {name=l299 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2430 0 0 {name=M75 L=2 W=12.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 2400 0 1 {name=l300 lab=slice_a}
C {lab_pin.sym} 80 2430 0 0 {name=l301 lab=pcd}
C {lab_pin.sym} 120 2460 0 1 {name=l302 lab=slice}
C {lab_pin.sym} 120 2430 0 1 {name=l303 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2430 0 0 {name=M76 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2400 0 1 {name=l304 lab=vdd}
C {lab_pin.sym} 500 2430 0 0 {name=l305 lab=pgd}
C {lab_pin.sym} 540 2460 0 1 {name=l306 lab=b0_c0s0}
C {lab_pin.sym} 540 2430 0 1 {name=l307 lab=vdd}
T {bit 0, 0.5%} 610 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 2430 0 0 {name=M77 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 2400 0 1 {name=l308 lab=b0_c0s0}
C {lab_pin.sym} 920 2430 0 0 {name=l309 lab=pgd}
C {lab_pin.sym} 960 2460 0 1 {name=l310 lab=b0_c0s1}
C {lab_pin.sym} 960 2430 0 1 {name=l311 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 2430 0 0 {name=M78 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 2400 0 1 {name=l312 lab=b0_c0s1}
C {lab_pin.sym} 1340 2430 0 0 {name=l313 lab=pgd}
C {lab_pin.sym} 1380 2460 0 1 {name=l314 lab=b0_c0s2}
C {lab_pin.sym} 1380 2430 0 1 {name=l315 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 2430 0 0 {name=M79 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 2400 0 1 {name=l316 lab=b0_c0s2}
C {lab_pin.sym} 1760 2430 0 0 {name=l317 lab=pgd}
C {lab_pin.sym} 1800 2460 0 1 {name=l318 lab=b0_c0s3}
C {lab_pin.sym} 1800 2430 0 1 {name=l319 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 2430 0 0 {name=M80 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 2400 0 1 {name=l320 lab=b0_c0s3}
C {lab_pin.sym} 2180 2430 0 0 {name=l321 lab=pgd}
C {lab_pin.sym} 2220 2460 0 1 {name=l322 lab=b0_c0s4}
C {lab_pin.sym} 2220 2430 0 1 {name=l323 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 2430 0 0 {name=M81 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 2400 0 1 {name=l324 lab=b0_c0s4}
C {lab_pin.sym} 2600 2430 0 0 {name=l325 lab=pgd}
C {lab_pin.sym} 2640 2460 0 1 {name=l326 lab=b0_c0s5}
C {lab_pin.sym} 2640 2430 0 1 {name=l327 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 2430 0 0 {name=M82 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 2400 0 1 {name=l328 lab=b0_c0s5}
C {lab_pin.sym} 3020 2430 0 0 {name=l329 lab=pgd}
C {lab_pin.sym} 3060 2460 0 1 {name=l330 lab=b0_c0s6}
C {lab_pin.sym} 3060 2430 0 1 {name=l331 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2600 0 0 {name=M83 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 2570 0 1 {name=l332 lab=b0_c0s6}
C {lab_pin.sym} 80 2600 0 0 {name=l333 lab=pgd}
C {lab_pin.sym} 120 2630 0 1 {name=l334 lab=b0_a}
C {lab_pin.sym} 120 2600 0 1 {name=l335 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2600 0 0 {name=M84 L=2 W=12.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2570 0 1 {name=l336 lab=b0_a}
C {lab_pin.sym} 500 2600 0 0 {name=l337 lab=pcd}
C {lab_pin.sym} 540 2630 0 1 {name=l338 lab=b0}
C {lab_pin.sym} 540 2600 0 1 {name=l339 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 2600 0 0 {name=M85 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 2570 0 1 {name=l340 lab=vdd}
C {lab_pin.sym} 920 2600 0 0 {name=l341 lab=pgd}
C {lab_pin.sym} 960 2630 0 1 {name=l342 lab=b1_c0s0}
C {lab_pin.sym} 960 2600 0 1 {name=l343 lab=vdd}
T {bit 1, 1%} 1030 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 2600 0 0 {name=M86 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 2570 0 1 {name=l344 lab=b1_c0s0}
C {lab_pin.sym} 1340 2600 0 0 {name=l345 lab=pgd}
C {lab_pin.sym} 1380 2630 0 1 {name=l346 lab=b1_c0s1}
C {lab_pin.sym} 1380 2600 0 1 {name=l347 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 2600 0 0 {name=M87 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 2570 0 1 {name=l348 lab=b1_c0s1}
C {lab_pin.sym} 1760 2600 0 0 {name=l349 lab=pgd}
C {lab_pin.sym} 1800 2630 0 1 {name=l350 lab=b1_c0s2}
C {lab_pin.sym} 1800 2600 0 1 {name=l351 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 2600 0 0 {name=M88 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 2570 0 1 {name=l352 lab=b1_c0s2}
C {lab_pin.sym} 2180 2600 0 0 {name=l353 lab=pgd}
C {lab_pin.sym} 2220 2630 0 1 {name=l354 lab=b1_a}
C {lab_pin.sym} 2220 2600 0 1 {name=l355 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 2600 0 0 {name=M89 L=2 W=12.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 2570 0 1 {name=l356 lab=b1_a}
C {lab_pin.sym} 2600 2600 0 0 {name=l357 lab=pcd}
C {lab_pin.sym} 2640 2630 0 1 {name=l358 lab=b1}
C {lab_pin.sym} 2640 2600 0 1 {name=l359 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 2600 0 0 {name=M90 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 2570 0 1 {name=l360 lab=vdd}
C {lab_pin.sym} 3020 2600 0 0 {name=l361 lab=pgd}
C {lab_pin.sym} 3060 2630 0 1 {name=l362 lab=b2_c0s0}
C {lab_pin.sym} 3060 2600 0 1 {name=l363 lab=vdd}
T {bit 2, 2%} 3130 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2770 0 0 {name=M91 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 2740 0 1 {name=l364 lab=b2_c0s0}
C {lab_pin.sym} 80 2770 0 0 {name=l365 lab=pgd}
C {lab_pin.sym} 120 2800 0 1 {name=l366 lab=b2_a}
C {lab_pin.sym} 120 2770 0 1 {name=l367 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2770 0 0 {name=M92 L=2 W=12.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2740 0 1 {name=l368 lab=b2_a}
C {lab_pin.sym} 500 2770 0 0 {name=l369 lab=pcd}
C {lab_pin.sym} 540 2800 0 1 {name=l370 lab=b2}
C {lab_pin.sym} 540 2770 0 1 {name=l371 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 2770 0 0 {name=M93 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 2740 0 1 {name=l372 lab=vdd}
C {lab_pin.sym} 920 2770 0 0 {name=l373 lab=pgd}
C {lab_pin.sym} 960 2800 0 1 {name=l374 lab=b3_c0s0}
C {lab_pin.sym} 960 2770 0 1 {name=l375 lab=vdd}
T {bit 3, 4%} 1030 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 2770 0 0 {name=M94 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 2740 0 1 {name=l376 lab=b3_c0s0}
C {lab_pin.sym} 1340 2770 0 0 {name=l377 lab=pgd}
C {lab_pin.sym} 1380 2800 0 1 {name=l378 lab=b3_a}
C {lab_pin.sym} 1380 2770 0 1 {name=l379 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 2770 0 0 {name=M95 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 2740 0 1 {name=l380 lab=vdd}
C {lab_pin.sym} 1760 2770 0 0 {name=l381 lab=pgd}
C {lab_pin.sym} 1800 2800 0 1 {name=l382 lab=b3_c1s0}
C {lab_pin.sym} 1800 2770 0 1 {name=l383 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 2770 0 0 {name=M96 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 2740 0 1 {name=l384 lab=b3_c1s0}
C {lab_pin.sym} 2180 2770 0 0 {name=l385 lab=pgd}
C {lab_pin.sym} 2220 2800 0 1 {name=l386 lab=b3_a}
C {lab_pin.sym} 2220 2770 0 1 {name=l387 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 2770 0 0 {name=M97 L=2 W=12.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 2740 0 1 {name=l388 lab=b3_a}
C {lab_pin.sym} 2600 2770 0 0 {name=l389 lab=pcd}
C {lab_pin.sym} 2640 2800 0 1 {name=l390 lab=b3}
C {lab_pin.sym} 2640 2770 0 1 {name=l391 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 2770 0 0 {name=M98 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 2740 0 1 {name=l392 lab=vdd}
C {lab_pin.sym} 3020 2770 0 0 {name=l393 lab=pgd}
C {lab_pin.sym} 3060 2800 0 1 {name=l394 lab=b4_c0s0}
C {lab_pin.sym} 3060 2770 0 1 {name=l395 lab=vdd}
T {bit 4, 8%} 3130 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2940 0 0 {name=M99 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 2910 0 1 {name=l396 lab=b4_c0s0}
C {lab_pin.sym} 80 2940 0 0 {name=l397 lab=pgd}
C {lab_pin.sym} 120 2970 0 1 {name=l398 lab=b4_a}
C {lab_pin.sym} 120 2940 0 1 {name=l399 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2940 0 0 {name=M100 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2910 0 1 {name=l400 lab=vdd}
C {lab_pin.sym} 500 2940 0 0 {name=l401 lab=pgd}
C {lab_pin.sym} 540 2970 0 1 {name=l402 lab=b4_c1s0}
C {lab_pin.sym} 540 2940 0 1 {name=l403 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 2940 0 0 {name=M101 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 2910 0 1 {name=l404 lab=b4_c1s0}
C {lab_pin.sym} 920 2940 0 0 {name=l405 lab=pgd}
C {lab_pin.sym} 960 2970 0 1 {name=l406 lab=b4_a}
C {lab_pin.sym} 960 2940 0 1 {name=l407 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 2940 0 0 {name=M102 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 2910 0 1 {name=l408 lab=vdd}
C {lab_pin.sym} 1340 2940 0 0 {name=l409 lab=pgd}
C {lab_pin.sym} 1380 2970 0 1 {name=l410 lab=b4_c2s0}
C {lab_pin.sym} 1380 2940 0 1 {name=l411 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 2940 0 0 {name=M103 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 2910 0 1 {name=l412 lab=b4_c2s0}
C {lab_pin.sym} 1760 2940 0 0 {name=l413 lab=pgd}
C {lab_pin.sym} 1800 2970 0 1 {name=l414 lab=b4_a}
C {lab_pin.sym} 1800 2940 0 1 {name=l415 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 2940 0 0 {name=M104 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 2910 0 1 {name=l416 lab=vdd}
C {lab_pin.sym} 2180 2940 0 0 {name=l417 lab=pgd}
C {lab_pin.sym} 2220 2970 0 1 {name=l418 lab=b4_c3s0}
C {lab_pin.sym} 2220 2940 0 1 {name=l419 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 2940 0 0 {name=M105 L=4 W=3.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 2910 0 1 {name=l420 lab=b4_c3s0}
C {lab_pin.sym} 2600 2940 0 0 {name=l421 lab=pgd}
C {lab_pin.sym} 2640 2970 0 1 {name=l422 lab=b4_a}
C {lab_pin.sym} 2640 2940 0 1 {name=l423 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 2940 0 0 {name=M106 L=2 W=25.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 2910 0 1 {name=l424 lab=b4_a}
C {lab_pin.sym} 3020 2940 0 0 {name=l425 lab=pcd}
C {lab_pin.sym} 3060 2970 0 1 {name=l426 lab=b4}
C {lab_pin.sym} 3060 2940 0 1 {name=l427 lab=vdd}
T {bit and slice steering, transmission gate to the bus, nfet dump} 0 3160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3250 0 0 {name=M107 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3220 0 1 {name=l428 lab=bus}
C {lab_pin.sym} 80 3250 0 0 {name=l429 lab=trim0}
C {lab_pin.sym} 120 3280 0 1 {name=l430 lab=b0}
C {lab_pin.sym} 120 3250 0 1 {name=l431 lab=vss}
T {L=0.5 keeps leakage low at 125 C} 190 3210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3250 0 0 {name=M108 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 3220 0 1 {name=l432 lab=b0}
C {lab_pin.sym} 500 3250 0 0 {name=l433 lab=trim0_b}
C {lab_pin.sym} 540 3280 0 1 {name=l434 lab=bus}
C {lab_pin.sym} 540 3250 0 1 {name=l435 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 3250 0 0 {name=M109 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 3220 0 1 {name=l436 lab=b0}
C {lab_pin.sym} 920 3250 0 0 {name=l437 lab=trim0_b}
C {lab_pin.sym} 960 3280 0 1 {name=l438 lab=vss}
C {lab_pin.sym} 960 3250 0 1 {name=l439 lab=vss}
T {dump} 1030 3210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3250 0 0 {name=M110 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 3220 0 1 {name=l440 lab=bus}
C {lab_pin.sym} 1340 3250 0 0 {name=l441 lab=trim1}
C {lab_pin.sym} 1380 3280 0 1 {name=l442 lab=b1}
C {lab_pin.sym} 1380 3250 0 1 {name=l443 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 3250 0 0 {name=M111 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 3220 0 1 {name=l444 lab=b1}
C {lab_pin.sym} 1760 3250 0 0 {name=l445 lab=trim1_b}
C {lab_pin.sym} 1800 3280 0 1 {name=l446 lab=bus}
C {lab_pin.sym} 1800 3250 0 1 {name=l447 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3250 0 0 {name=M112 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 3220 0 1 {name=l448 lab=b1}
C {lab_pin.sym} 2180 3250 0 0 {name=l449 lab=trim1_b}
C {lab_pin.sym} 2220 3280 0 1 {name=l450 lab=vss}
C {lab_pin.sym} 2220 3250 0 1 {name=l451 lab=vss}
T {dump} 2290 3210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 3250 0 0 {name=M113 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 3220 0 1 {name=l452 lab=bus}
C {lab_pin.sym} 2600 3250 0 0 {name=l453 lab=trim2}
C {lab_pin.sym} 2640 3280 0 1 {name=l454 lab=b2}
C {lab_pin.sym} 2640 3250 0 1 {name=l455 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 3250 0 0 {name=M114 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 3220 0 1 {name=l456 lab=b2}
C {lab_pin.sym} 3020 3250 0 0 {name=l457 lab=trim2_b}
C {lab_pin.sym} 3060 3280 0 1 {name=l458 lab=bus}
C {lab_pin.sym} 3060 3250 0 1 {name=l459 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 3420 0 0 {name=M115 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3390 0 1 {name=l460 lab=b2}
C {lab_pin.sym} 80 3420 0 0 {name=l461 lab=trim2_b}
C {lab_pin.sym} 120 3450 0 1 {name=l462 lab=vss}
C {lab_pin.sym} 120 3420 0 1 {name=l463 lab=vss}
T {dump} 190 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3420 0 0 {name=M116 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3390 0 1 {name=l464 lab=bus}
C {lab_pin.sym} 500 3420 0 0 {name=l465 lab=trim3}
C {lab_pin.sym} 540 3450 0 1 {name=l466 lab=b3}
C {lab_pin.sym} 540 3420 0 1 {name=l467 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 3420 0 0 {name=M117 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 3390 0 1 {name=l468 lab=b3}
C {lab_pin.sym} 920 3420 0 0 {name=l469 lab=trim3_b}
C {lab_pin.sym} 960 3450 0 1 {name=l470 lab=bus}
C {lab_pin.sym} 960 3420 0 1 {name=l471 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3420 0 0 {name=M118 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 3390 0 1 {name=l472 lab=b3}
C {lab_pin.sym} 1340 3420 0 0 {name=l473 lab=trim3_b}
C {lab_pin.sym} 1380 3450 0 1 {name=l474 lab=vss}
C {lab_pin.sym} 1380 3420 0 1 {name=l475 lab=vss}
T {dump} 1450 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 3420 0 0 {name=M119 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 3390 0 1 {name=l476 lab=bus}
C {lab_pin.sym} 1760 3420 0 0 {name=l477 lab=trim4}
C {lab_pin.sym} 1800 3450 0 1 {name=l478 lab=b4}
C {lab_pin.sym} 1800 3420 0 1 {name=l479 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 3420 0 0 {name=M120 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 3390 0 1 {name=l480 lab=b4}
C {lab_pin.sym} 2180 3420 0 0 {name=l481 lab=trim4_b}
C {lab_pin.sym} 2220 3450 0 1 {name=l482 lab=bus}
C {lab_pin.sym} 2220 3420 0 1 {name=l483 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2620 3420 0 0 {name=M121 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 3390 0 1 {name=l484 lab=b4}
C {lab_pin.sym} 2600 3420 0 0 {name=l485 lab=trim4_b}
C {lab_pin.sym} 2640 3450 0 1 {name=l486 lab=vss}
C {lab_pin.sym} 2640 3420 0 1 {name=l487 lab=vss}
T {dump} 2710 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 3420 0 0 {name=M122 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 3390 0 1 {name=l488 lab=bus}
C {lab_pin.sym} 3020 3420 0 0 {name=l489 lab=sel_cmp_b}
C {lab_pin.sym} 3060 3450 0 1 {name=l490 lab=slice}
C {lab_pin.sym} 3060 3420 0 1 {name=l491 lab=vss}
T {slice joins the bus in normal operation} 3130 3380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 3590 0 0 {name=M123 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 3560 0 1 {name=l492 lab=slice}
C {lab_pin.sym} 80 3590 0 0 {name=l493 lab=sel_cmp}
C {lab_pin.sym} 120 3620 0 1 {name=l494 lab=bus}
C {lab_pin.sym} 120 3590 0 1 {name=l495 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 3590 0 0 {name=M124 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3560 0 1 {name=l496 lab=slice}
C {lab_pin.sym} 500 3590 0 0 {name=l497 lab=sel_cmp}
C {lab_pin.sym} 540 3620 0 1 {name=l498 lab=vss}
C {lab_pin.sym} 540 3590 0 1 {name=l499 lab=vss}
T {dump} 610 3550 0 0 0.2 0.2 {}
T {output steering} 0 3810 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3900 0 0 {name=M125 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3870 0 1 {name=l500 lab=iout}
C {lab_pin.sym} 80 3900 0 0 {name=l501 lab=sel_cmp_b}
C {lab_pin.sym} 120 3930 0 1 {name=l502 lab=bus}
C {lab_pin.sym} 120 3900 0 1 {name=l503 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3900 0 0 {name=M126 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 3870 0 1 {name=l504 lab=bus}
C {lab_pin.sym} 500 3900 0 0 {name=l505 lab=sel_cmp}
C {lab_pin.sym} 540 3930 0 1 {name=l506 lab=iout}
C {lab_pin.sym} 540 3900 0 1 {name=l507 lab=vdd}
T {wide lvt half, 20 uA with 1.1 V on iout} 610 3860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 3900 0 0 {name=M127 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 3870 0 1 {name=l508 lab=icmp}
C {lab_pin.sym} 920 3900 0 0 {name=l509 lab=sel_cmp}
C {lab_pin.sym} 960 3930 0 1 {name=l510 lab=bus}
C {lab_pin.sym} 960 3900 0 1 {name=l511 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 3900 0 0 {name=M128 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 3870 0 1 {name=l512 lab=bus}
C {lab_pin.sym} 1340 3900 0 0 {name=l513 lab=sel_cmp_b}
C {lab_pin.sym} 1380 3930 0 1 {name=l514 lab=icmp}
C {lab_pin.sym} 1380 3900 0 1 {name=l515 lab=vdd}
T {same as the iout path} 1450 3860 0 0 0.2 0.2 {}
T {complements of the logic inputs} 0 4120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 4210 0 0 {name=M129 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 4180 0 1 {name=l516 lab=vdd}
C {lab_pin.sym} 80 4210 0 0 {name=l517 lab=trim0}
C {lab_pin.sym} 120 4240 0 1 {name=l518 lab=trim0_b}
C {lab_pin.sym} 120 4210 0 1 {name=l519 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 4210 0 0 {name=M130 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4180 0 1 {name=l520 lab=trim0_b}
C {lab_pin.sym} 500 4210 0 0 {name=l521 lab=trim0}
C {lab_pin.sym} 540 4240 0 1 {name=l522 lab=vss}
C {lab_pin.sym} 540 4210 0 1 {name=l523 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 4210 0 0 {name=M131 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 4180 0 1 {name=l524 lab=vdd}
C {lab_pin.sym} 920 4210 0 0 {name=l525 lab=trim1}
C {lab_pin.sym} 960 4240 0 1 {name=l526 lab=trim1_b}
C {lab_pin.sym} 960 4210 0 1 {name=l527 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 4210 0 0 {name=M132 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 4180 0 1 {name=l528 lab=trim1_b}
C {lab_pin.sym} 1340 4210 0 0 {name=l529 lab=trim1}
C {lab_pin.sym} 1380 4240 0 1 {name=l530 lab=vss}
C {lab_pin.sym} 1380 4210 0 1 {name=l531 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1780 4210 0 0 {name=M133 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 4180 0 1 {name=l532 lab=vdd}
C {lab_pin.sym} 1760 4210 0 0 {name=l533 lab=trim2}
C {lab_pin.sym} 1800 4240 0 1 {name=l534 lab=trim2_b}
C {lab_pin.sym} 1800 4210 0 1 {name=l535 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 4210 0 0 {name=M134 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 4180 0 1 {name=l536 lab=trim2_b}
C {lab_pin.sym} 2180 4210 0 0 {name=l537 lab=trim2}
C {lab_pin.sym} 2220 4240 0 1 {name=l538 lab=vss}
C {lab_pin.sym} 2220 4210 0 1 {name=l539 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2620 4210 0 0 {name=M135 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 4180 0 1 {name=l540 lab=vdd}
C {lab_pin.sym} 2600 4210 0 0 {name=l541 lab=trim3}
C {lab_pin.sym} 2640 4240 0 1 {name=l542 lab=trim3_b}
C {lab_pin.sym} 2640 4210 0 1 {name=l543 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3040 4210 0 0 {name=M136 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 4180 0 1 {name=l544 lab=trim3_b}
C {lab_pin.sym} 3020 4210 0 0 {name=l545 lab=trim3}
C {lab_pin.sym} 3060 4240 0 1 {name=l546 lab=vss}
C {lab_pin.sym} 3060 4210 0 1 {name=l547 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 4380 0 0 {name=M137 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 4350 0 1 {name=l548 lab=vdd}
C {lab_pin.sym} 80 4380 0 0 {name=l549 lab=trim4}
C {lab_pin.sym} 120 4410 0 1 {name=l550 lab=trim4_b}
C {lab_pin.sym} 120 4380 0 1 {name=l551 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 4380 0 0 {name=M138 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4350 0 1 {name=l552 lab=trim4_b}
C {lab_pin.sym} 500 4380 0 0 {name=l553 lab=trim4}
C {lab_pin.sym} 540 4410 0 1 {name=l554 lab=vss}
C {lab_pin.sym} 540 4380 0 1 {name=l555 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 4380 0 0 {name=M139 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 4350 0 1 {name=l556 lab=vdd}
C {lab_pin.sym} 920 4380 0 0 {name=l557 lab=sel_cmp}
C {lab_pin.sym} 960 4410 0 1 {name=l558 lab=sel_cmp_b}
C {lab_pin.sym} 960 4380 0 1 {name=l559 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 4380 0 0 {name=M140 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 4350 0 1 {name=l560 lab=sel_cmp_b}
C {lab_pin.sym} 1340 4380 0 0 {name=l561 lab=sel_cmp}
C {lab_pin.sym} 1380 4410 0 1 {name=l562 lab=vss}
C {lab_pin.sym} 1380 4380 0 1 {name=l563 lab=vss}
