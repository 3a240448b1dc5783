v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference distribution} 0 -520 0 0 0.4 0.4 {}
T {Typed out by cells/refdist_gen.py. Edit that script, not this file.} 0 -480 0 0 0.2 0.2 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -380 0 0 {name=p3 lab=iref}
C {ipin.sym} -300 -350 0 0 {name=p4 lab=sel_ref}
C {opin.sym} -300 -320 0 0 {name=p5 lab=ical1}
C {opin.sym} -300 -290 0 0 {name=p6 lab=ical2}
C {opin.sym} -300 -260 0 0 {name=p7 lab=ical3}
C {opin.sym} -300 -230 0 0 {name=p8 lab=ical4}
C {iopin.sym} -300 -200 0 0 {name=p9 lab=icmp}
C {ipin.sym} -300 -170 0 0 {name=p10 lab=ibias}
C {ipin.sym} -300 -140 0 0 {name=p11 lab=ncg}
C {opin.sym} -300 -110 0 0 {name=p12 lab=refok}
T {input diode, self-cascode} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MNI1 L=20 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=nin}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
T {5 units, 600 um2 per side, 0.16% ratio sigma} 190 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNI2 L=20 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=nin}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {matched unit} 610 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 0 0 0 {name=MNI3 L=20 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=nin}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 960 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=vss}
T {matched unit} 1030 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=MNI4 L=20 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l13 lab=nin}
C {lab_pin.sym} 1340 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 1380 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1380 0 0 1 {name=l16 lab=vss}
T {matched unit} 1450 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 170 0 0 {name=MNI5 L=20 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 140 0 1 {name=l17 lab=nin}
C {lab_pin.sym} 80 170 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 120 200 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 170 0 1 {name=l20 lab=vss}
T {matched unit} 190 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 170 0 0 {name=MNIC L=1.5 W=200 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 140 0 1 {name=l21 lab=iref}
C {lab_pin.sym} 500 170 0 0 {name=l22 lab=iref}
C {lab_pin.sym} 540 200 0 1 {name=l23 lab=nin}
C {lab_pin.sym} 540 170 0 1 {name=l24 lab=vss}
T {lvt cascode gated by the pin, needs no bias and holds the units near 0.3 V} 610 130 0 0 0.2 0.2 {}
T {icmp sink, calibration only} 0 390 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 480 0 0 {name=MNS1 L=20 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l25 lab=ncmp}
C {lab_pin.sym} 80 480 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 120 510 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 120 480 0 1 {name=l28 lab=vss}
T {same unit as the input} 190 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=MNS2 L=20 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l29 lab=ncmp}
C {lab_pin.sym} 500 480 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 540 510 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 480 0 1 {name=l32 lab=vss}
T {matched unit} 610 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 480 0 0 {name=MNS3 L=20 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 450 0 1 {name=l33 lab=ncmp}
C {lab_pin.sym} 920 480 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 960 510 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 960 480 0 1 {name=l36 lab=vss}
T {matched unit} 1030 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 480 0 0 {name=MNS4 L=20 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 450 0 1 {name=l37 lab=ncmp}
C {lab_pin.sym} 1340 480 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 1380 510 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1380 480 0 1 {name=l40 lab=vss}
T {matched unit} 1450 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 650 0 0 {name=MNS5 L=20 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 620 0 1 {name=l41 lab=ncmp}
C {lab_pin.sym} 80 650 0 0 {name=l42 lab=iref}
C {lab_pin.sym} 120 680 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 120 650 0 1 {name=l44 lab=vss}
T {matched unit} 190 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 650 0 0 {name=MNSC L=1.5 W=200 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 620 0 1 {name=l45 lab=nsink}
C {lab_pin.sym} 500 650 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 540 680 0 1 {name=l47 lab=ncmp}
C {lab_pin.sym} 540 650 0 1 {name=l48 lab=vss}
T {replica of the input cascode, so the units see its drain voltage} 610 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 650 0 0 {name=MSSN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 620 0 1 {name=l49 lab=nsink}
C {lab_pin.sym} 920 650 0 0 {name=l50 lab=sel_ref}
C {lab_pin.sym} 960 680 0 1 {name=l51 lab=icmp}
C {lab_pin.sym} 960 650 0 1 {name=l52 lab=vss}
T {series switch} 1030 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 650 0 0 {name=MSSP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 620 0 1 {name=l53 lab=icmp}
C {lab_pin.sym} 1340 650 0 0 {name=l54 lab=selb}
C {lab_pin.sym} 1380 680 0 1 {name=l55 lab=nsink}
C {lab_pin.sym} 1380 650 0 1 {name=l56 lab=vdd}
T {lvt half for icmp near vdd - 0.5 V} 1450 610 0 0 0.2 0.2 {}
T {copy into the PMOS diode} 0 870 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 960 0 0 {name=MNC1 L=20 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 930 0 1 {name=l57 lab=ncopy}
C {lab_pin.sym} 80 960 0 0 {name=l58 lab=iref}
C {lab_pin.sym} 120 990 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 120 960 0 1 {name=l60 lab=vss}
T {same unit as the input} 190 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=MNC2 L=20 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l61 lab=ncopy}
C {lab_pin.sym} 500 960 0 0 {name=l62 lab=iref}
C {lab_pin.sym} 540 990 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 540 960 0 1 {name=l64 lab=vss}
T {matched unit} 610 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 960 0 0 {name=MNC3 L=20 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 930 0 1 {name=l65 lab=ncopy}
C {lab_pin.sym} 920 960 0 0 {name=l66 lab=iref}
C {lab_pin.sym} 960 990 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 960 960 0 1 {name=l68 lab=vss}
T {matched unit} 1030 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 960 0 0 {name=MNC4 L=20 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 930 0 1 {name=l69 lab=ncopy}
C {lab_pin.sym} 1340 960 0 0 {name=l70 lab=iref}
C {lab_pin.sym} 1380 990 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1380 960 0 1 {name=l72 lab=vss}
T {matched unit} 1450 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1130 0 0 {name=MNC5 L=20 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1100 0 1 {name=l73 lab=ncopy}
C {lab_pin.sym} 80 1130 0 0 {name=l74 lab=iref}
C {lab_pin.sym} 120 1160 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 120 1130 0 1 {name=l76 lab=vss}
T {matched unit} 190 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1130 0 0 {name=MNCC L=1.5 W=200 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1100 0 1 {name=l77 lab=ncasc}
C {lab_pin.sym} 500 1130 0 0 {name=l78 lab=iref}
C {lab_pin.sym} 540 1160 0 1 {name=l79 lab=ncopy}
C {lab_pin.sym} 540 1130 0 1 {name=l80 lab=vss}
T {replica of the input cascode} 610 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1130 0 0 {name=MSC L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1100 0 1 {name=l81 lab=ncasc}
C {lab_pin.sym} 920 1130 0 0 {name=l82 lab=sel_ref}
C {lab_pin.sym} 960 1160 0 1 {name=l83 lab=pg}
C {lab_pin.sym} 960 1130 0 1 {name=l84 lab=vss}
T {series switch, pg stays below 1.3 V} 1030 1090 0 0 0.2 0.2 {}
T {PMOS diode, low-voltage cascode} 0 1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1440 0 0 {name=MPD1 L=20 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1410 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 80 1440 0 0 {name=l86 lab=pg}
C {lab_pin.sym} 120 1470 0 1 {name=l87 lab=pdiode}
C {lab_pin.sym} 120 1440 0 1 {name=l88 lab=vdd}
T {lvt for headroom at ss -40 C, 800 um2 per side} 190 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1440 0 0 {name=MPD2 L=20 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 500 1440 0 0 {name=l90 lab=pg}
C {lab_pin.sym} 540 1470 0 1 {name=l91 lab=pdiode}
C {lab_pin.sym} 540 1440 0 1 {name=l92 lab=vdd}
T {matched unit} 610 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1440 0 0 {name=MPD3 L=20 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 1410 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 920 1440 0 0 {name=l94 lab=pg}
C {lab_pin.sym} 960 1470 0 1 {name=l95 lab=pdiode}
C {lab_pin.sym} 960 1440 0 1 {name=l96 lab=vdd}
T {matched unit} 1030 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1440 0 0 {name=MPD4 L=20 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 1410 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1340 1440 0 0 {name=l98 lab=pg}
C {lab_pin.sym} 1380 1470 0 1 {name=l99 lab=pdiode}
C {lab_pin.sym} 1380 1440 0 1 {name=l100 lab=vdd}
T {matched unit} 1450 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1610 0 0 {name=MPDC L=2 W=40 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1580 0 1 {name=l101 lab=pdiode}
C {lab_pin.sym} 80 1610 0 0 {name=l102 lab=pcg}
C {lab_pin.sym} 120 1640 0 1 {name=l103 lab=pg}
C {lab_pin.sym} 120 1610 0 1 {name=l104 lab=vdd}
T {wide cascode, 0.1 V saturation} 190 1570 0 0 0.2 0.2 {}
T {site-1 copy of 10 uA} 0 1830 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1920 0 0 {name=MPO1 L=20 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1890 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 80 1920 0 0 {name=l106 lab=pg}
C {lab_pin.sym} 120 1950 0 1 {name=l107 lab=pout}
C {lab_pin.sym} 120 1920 0 1 {name=l108 lab=vdd}
T {same unit as the PMOS diode} 190 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1920 0 0 {name=MPO2 L=20 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1890 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 500 1920 0 0 {name=l110 lab=pg}
C {lab_pin.sym} 540 1950 0 1 {name=l111 lab=pout}
C {lab_pin.sym} 540 1920 0 1 {name=l112 lab=vdd}
T {matched unit} 610 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1920 0 0 {name=MPO3 L=20 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 1890 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 920 1920 0 0 {name=l114 lab=pg}
C {lab_pin.sym} 960 1950 0 1 {name=l115 lab=pout}
C {lab_pin.sym} 960 1920 0 1 {name=l116 lab=vdd}
T {matched unit} 1030 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1920 0 0 {name=MPO4 L=20 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 1890 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1340 1920 0 0 {name=l118 lab=pg}
C {lab_pin.sym} 1380 1950 0 1 {name=l119 lab=pout}
C {lab_pin.sym} 1380 1920 0 1 {name=l120 lab=vdd}
T {matched unit} 1450 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2090 0 0 {name=MPOC L=2 W=40 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 2060 0 1 {name=l121 lab=pout}
C {lab_pin.sym} 80 2090 0 0 {name=l122 lab=pcg}
C {lab_pin.sym} 120 2120 0 1 {name=l123 lab=ical1}
C {lab_pin.sym} 120 2090 0 1 {name=l124 lab=vdd}
T {same as the diode cascode} 190 2050 0 0 0.2 0.2 {}
T {site 2 to 4 copies of 1 uA} 0 2310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2400 0 0 {name=MPS2 L=20 W=3.9 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 2370 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 80 2400 0 0 {name=l126 lab=pg}
C {lab_pin.sym} 120 2430 0 1 {name=l127 lab=ical2}
C {lab_pin.sym} 120 2400 0 1 {name=l128 lab=vdd}
T {one tenth of the diode, plain copy} 190 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2400 0 0 {name=MPS3 L=20 W=3.9 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2370 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 500 2400 0 0 {name=l130 lab=pg}
C {lab_pin.sym} 540 2430 0 1 {name=l131 lab=ical3}
C {lab_pin.sym} 540 2400 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 2400 0 0 {name=MPS4 L=20 W=3.9 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 2370 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 920 2400 0 0 {name=l134 lab=pg}
C {lab_pin.sym} 960 2430 0 1 {name=l135 lab=ical4}
C {lab_pin.sym} 960 2400 0 1 {name=l136 lab=vdd}
T {PMOS cascode bias from corebias} 0 2620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2710 0 0 {name=MNP L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2680 0 1 {name=l137 lab=npc}
C {lab_pin.sym} 80 2710 0 0 {name=l138 lab=ncg}
C {lab_pin.sym} 120 2740 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 120 2710 0 1 {name=l140 lab=vss}
T {copy of the corebias ncg diode, 1 uA at 27 C} 190 2670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2710 0 0 {name=MSP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2680 0 1 {name=l141 lab=npc}
C {lab_pin.sym} 500 2710 0 0 {name=l142 lab=sel_ref}
C {lab_pin.sym} 540 2740 0 1 {name=l143 lab=pcg}
C {lab_pin.sym} 540 2710 0 1 {name=l144 lab=vss}
T {series switch} 610 2670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 2710 0 0 {name=MPP L=16 W=1.25 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 2680 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 920 2710 0 0 {name=l146 lab=pcg}
C {lab_pin.sym} 960 2740 0 1 {name=l147 lab=pcg}
C {lab_pin.sym} 960 2710 0 1 {name=l148 lab=vdd}
T {long diode, 0.3 V across the PMOS units at ss -40 C and 0.13 V across their diode cascode at ff 125 C} 1030 2670 0 0 0.2 0.2 {}
T {reference detector, always on} 0 2930 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3020 0 0 {name=MNR L=20 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2990 0 1 {name=l149 lab=sense}
C {lab_pin.sym} 80 3020 0 0 {name=l150 lab=iref}
C {lab_pin.sym} 120 3050 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 120 3020 0 1 {name=l152 lab=vss}
T {one input unit, 2 uA at the full reference} 190 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3020 0 0 {name=MPR L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2990 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 500 3020 0 0 {name=l154 lab=ibias}
C {lab_pin.sym} 540 3050 0 1 {name=l155 lab=sense}
C {lab_pin.sym} 540 3020 0 1 {name=l156 lab=vdd}
T {ibias unit, so refok trips near half the reference} 610 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 3020 0 0 {name=MOP L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2990 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 920 3020 0 0 {name=l158 lab=sense}
C {lab_pin.sym} 960 3050 0 1 {name=l159 lab=refok}
C {lab_pin.sym} 960 3020 0 1 {name=l160 lab=vdd}
T {long devices limit the crossover current while iref ramps} 1030 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3020 0 0 {name=MON L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2990 0 1 {name=l161 lab=refok}
C {lab_pin.sym} 1340 3020 0 0 {name=l162 lab=sense}
C {lab_pin.sym} 1380 3050 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1380 3020 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 3190 0 0 {name=MNH L=20 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3160 0 1 {name=l165 lab=hyst}
C {lab_pin.sym} 80 3190 0 0 {name=l166 lab=iref}
C {lab_pin.sym} 120 3220 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 120 3190 0 1 {name=l168 lab=vss}
T {half an input unit joins the sense pull-down while refok is high, so refok falls at two thirds of its rising threshold} 190 3150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3190 0 0 {name=MSH L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3160 0 1 {name=l169 lab=sense}
C {lab_pin.sym} 500 3190 0 0 {name=l170 lab=refok}
C {lab_pin.sym} 540 3220 0 1 {name=l171 lab=hyst}
C {lab_pin.sym} 540 3190 0 1 {name=l172 lab=vss}
T {hysteresis switch} 610 3150 0 0 0.2 0.2 {}
T {select inverter and pg pull-up} 0 3410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3500 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3470 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 80 3500 0 0 {name=l174 lab=sel_ref}
C {lab_pin.sym} 120 3530 0 1 {name=l175 lab=selb}
C {lab_pin.sym} 120 3500 0 1 {name=l176 lab=vdd}
T {sel_ref inverter} 190 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3500 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3470 0 1 {name=l177 lab=selb}
C {lab_pin.sym} 500 3500 0 0 {name=l178 lab=sel_ref}
C {lab_pin.sym} 540 3530 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 540 3500 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 3500 0 0 {name=MSU L=1 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 3470 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 920 3500 0 0 {name=l182 lab=sel_ref}
C {lab_pin.sym} 960 3530 0 1 {name=l183 lab=pg}
C {lab_pin.sym} 960 3500 0 1 {name=l184 lab=vdd}
T {long pull-up, low leakage at 125 C} 1030 3460 0 0 0.2 0.2 {}
