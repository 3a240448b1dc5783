v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim DAC, output copy of I_MAX} 0 -80 0 0 0.5 0.5 {}
T {Typed out by cells/trimdac_gen.py. Edit that script, not this file.} 0 -50 0 0 0.2 0.2 {}
T {branches: mirror copy and cascode on pg and pc} 0 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 60 0 0 {name=M1 L=4 W=18.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=base_a}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vdd}
T {base, 0.92 of the W=20 L=4 unit by width} 40 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 180 0 0 {name=M2 L=1 W=73.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=base_a}
C {lab_pin.sym} -20 180 0 0 {name=l6 lab=pc}
C {lab_pin.sym} 20 210 0 1 {name=l7 lab=bus}
C {lab_pin.sym} 20 180 0 1 {name=l8 lab=vdd}
T {cascode, near the mirror cascode's gate drive} 40 220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -780 0 0 {name=M3 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -810 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -780 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 220 -750 0 1 {name=l11 lab=slice_c0s0}
C {lab_pin.sym} 220 -780 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -660 0 0 {name=M4 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -690 0 1 {name=l13 lab=slice_c0s0}
C {lab_pin.sym} 180 -660 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 220 -630 0 1 {name=l15 lab=slice_c0s1}
C {lab_pin.sym} 220 -660 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -540 0 0 {name=M5 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -570 0 1 {name=l17 lab=slice_c0s1}
C {lab_pin.sym} 180 -540 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 220 -510 0 1 {name=l19 lab=slice_c0s2}
C {lab_pin.sym} 220 -540 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -420 0 0 {name=M6 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l21 lab=slice_c0s2}
C {lab_pin.sym} 180 -420 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 220 -390 0 1 {name=l23 lab=slice_c0s3}
C {lab_pin.sym} 220 -420 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M7 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l25 lab=slice_c0s3}
C {lab_pin.sym} 180 -300 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 220 -270 0 1 {name=l27 lab=slice_c0s4}
C {lab_pin.sym} 220 -300 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -180 0 0 {name=M8 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l29 lab=slice_c0s4}
C {lab_pin.sym} 180 -180 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 220 -150 0 1 {name=l31 lab=slice_c0s5}
C {lab_pin.sym} 220 -180 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=M9 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l33 lab=slice_c0s5}
C {lab_pin.sym} 180 -60 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 220 -30 0 1 {name=l35 lab=slice_c0s6}
C {lab_pin.sym} 220 -60 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 60 0 0 {name=M10 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l37 lab=slice_c0s6}
C {lab_pin.sym} 180 60 0 0 {name=l38 lab=pg}
C {lab_pin.sym} 220 90 0 1 {name=l39 lab=slice_a}
C {lab_pin.sym} 220 60 0 1 {name=l40 lab=vdd}
T {half LSB, 0.25%, dumped while sel_cmp is high} 240 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 180 0 0 {name=M11 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l41 lab=slice_a}
C {lab_pin.sym} 180 180 0 0 {name=l42 lab=pc}
C {lab_pin.sym} 220 210 0 1 {name=l43 lab=slice}
C {lab_pin.sym} 220 180 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M12 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 420 -270 0 1 {name=l47 lab=b0_c0s0}
C {lab_pin.sym} 420 -300 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -180 0 0 {name=M13 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l49 lab=b0_c0s0}
C {lab_pin.sym} 380 -180 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 420 -150 0 1 {name=l51 lab=b0_c0s1}
C {lab_pin.sym} 420 -180 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -60 0 0 {name=M14 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l53 lab=b0_c0s1}
C {lab_pin.sym} 380 -60 0 0 {name=l54 lab=pg}
C {lab_pin.sym} 420 -30 0 1 {name=l55 lab=b0_c0s2}
C {lab_pin.sym} 420 -60 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 60 0 0 {name=M15 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l57 lab=b0_c0s2}
C {lab_pin.sym} 380 60 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 420 90 0 1 {name=l59 lab=b0_a}
C {lab_pin.sym} 420 60 0 1 {name=l60 lab=vdd}
T {bit 0, 0.5%} 440 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 180 0 0 {name=M16 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l61 lab=b0_a}
C {lab_pin.sym} 380 180 0 0 {name=l62 lab=pc}
C {lab_pin.sym} 420 210 0 1 {name=l63 lab=b0}
C {lab_pin.sym} 420 180 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -60 0 0 {name=M17 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 580 -60 0 0 {name=l66 lab=pg}
C {lab_pin.sym} 620 -30 0 1 {name=l67 lab=b1_c0s0}
C {lab_pin.sym} 620 -60 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 60 0 0 {name=M18 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l69 lab=b1_c0s0}
C {lab_pin.sym} 580 60 0 0 {name=l70 lab=pg}
C {lab_pin.sym} 620 90 0 1 {name=l71 lab=b1_a}
C {lab_pin.sym} 620 60 0 1 {name=l72 lab=vdd}
T {bit 1, 1%} 640 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 180 0 0 {name=M19 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=l73 lab=b1_a}
C {lab_pin.sym} 580 180 0 0 {name=l74 lab=pc}
C {lab_pin.sym} 620 210 0 1 {name=l75 lab=b1}
C {lab_pin.sym} 620 180 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 60 0 0 {name=M20 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 780 60 0 0 {name=l78 lab=pg}
C {lab_pin.sym} 820 90 0 1 {name=l79 lab=b2_a}
C {lab_pin.sym} 820 60 0 1 {name=l80 lab=vdd}
T {bit 2, 2%} 840 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 180 0 0 {name=M21 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=l81 lab=b2_a}
C {lab_pin.sym} 780 180 0 0 {name=l82 lab=pc}
C {lab_pin.sym} 820 210 0 1 {name=l83 lab=b2}
C {lab_pin.sym} 820 180 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 60 0 0 {name=M22 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 980 60 0 0 {name=l86 lab=pg}
C {lab_pin.sym} 1020 90 0 1 {name=l87 lab=b3_a}
C {lab_pin.sym} 1020 60 0 1 {name=l88 lab=vdd}
T {bit 3, 4%} 1040 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 60 0 0 {name=M23 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 30 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1040 60 0 0 {name=l90 lab=pg}
C {lab_pin.sym} 1080 90 0 1 {name=l91 lab=b3_a}
C {lab_pin.sym} 1080 60 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 180 0 0 {name=M24 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 150 0 1 {name=l93 lab=b3_a}
C {lab_pin.sym} 980 180 0 0 {name=l94 lab=pc}
C {lab_pin.sym} 1020 210 0 1 {name=l95 lab=b3}
C {lab_pin.sym} 1020 180 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 60 0 0 {name=M25 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1180 60 0 0 {name=l98 lab=pg}
C {lab_pin.sym} 1220 90 0 1 {name=l99 lab=b4_a}
C {lab_pin.sym} 1220 60 0 1 {name=l100 lab=vdd}
T {bit 4, 8%} 1240 100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 60 0 0 {name=M26 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1240 60 0 0 {name=l102 lab=pg}
C {lab_pin.sym} 1280 90 0 1 {name=l103 lab=b4_a}
C {lab_pin.sym} 1280 60 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 60 0 0 {name=M27 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 30 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1300 60 0 0 {name=l106 lab=pg}
C {lab_pin.sym} 1340 90 0 1 {name=l107 lab=b4_a}
C {lab_pin.sym} 1340 60 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 60 0 0 {name=M28 L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 30 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1360 60 0 0 {name=l110 lab=pg}
C {lab_pin.sym} 1400 90 0 1 {name=l111 lab=b4_a}
C {lab_pin.sym} 1400 60 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 180 0 0 {name=M29 L=1 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 150 0 1 {name=l113 lab=b4_a}
C {lab_pin.sym} 1180 180 0 0 {name=l114 lab=pc}
C {lab_pin.sym} 1220 210 0 1 {name=l115 lab=b4}
C {lab_pin.sym} 1220 180 0 1 {name=l116 lab=vdd}
T {steering: transmission gate to the bus, nfet dump to vss} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 380 0 0 {name=M30 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 350 0 1 {name=l117 lab=bus}
C {lab_pin.sym} 380 380 0 0 {name=l118 lab=trim0}
C {lab_pin.sym} 420 410 0 1 {name=l119 lab=b0}
C {lab_pin.sym} 420 380 0 1 {name=l120 lab=vss}
T {L=0.5 keeps leakage low at 125 C} 440 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=M31 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l121 lab=b0}
C {lab_pin.sym} 380 500 0 0 {name=l122 lab=trim0_b}
C {lab_pin.sym} 420 530 0 1 {name=l123 lab=bus}
C {lab_pin.sym} 420 500 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 620 0 0 {name=M32 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 590 0 1 {name=l125 lab=b0}
C {lab_pin.sym} 380 620 0 0 {name=l126 lab=trim0_b}
C {lab_pin.sym} 420 650 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 420 620 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 380 0 0 {name=M33 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 350 0 1 {name=l129 lab=bus}
C {lab_pin.sym} 580 380 0 0 {name=l130 lab=trim1}
C {lab_pin.sym} 620 410 0 1 {name=l131 lab=b1}
C {lab_pin.sym} 620 380 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=M34 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l133 lab=b1}
C {lab_pin.sym} 580 500 0 0 {name=l134 lab=trim1_b}
C {lab_pin.sym} 620 530 0 1 {name=l135 lab=bus}
C {lab_pin.sym} 620 500 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 620 0 0 {name=M35 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 590 0 1 {name=l137 lab=b1}
C {lab_pin.sym} 580 620 0 0 {name=l138 lab=trim1_b}
C {lab_pin.sym} 620 650 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 620 620 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 380 0 0 {name=M36 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 350 0 1 {name=l141 lab=bus}
C {lab_pin.sym} 780 380 0 0 {name=l142 lab=trim2}
C {lab_pin.sym} 820 410 0 1 {name=l143 lab=b2}
C {lab_pin.sym} 820 380 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 0 {name=M37 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l145 lab=b2}
C {lab_pin.sym} 780 500 0 0 {name=l146 lab=trim2_b}
C {lab_pin.sym} 820 530 0 1 {name=l147 lab=bus}
C {lab_pin.sym} 820 500 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 620 0 0 {name=M38 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 590 0 1 {name=l149 lab=b2}
C {lab_pin.sym} 780 620 0 0 {name=l150 lab=trim2_b}
C {lab_pin.sym} 820 650 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 820 620 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 380 0 0 {name=M39 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 350 0 1 {name=l153 lab=bus}
C {lab_pin.sym} 980 380 0 0 {name=l154 lab=trim3}
C {lab_pin.sym} 1020 410 0 1 {name=l155 lab=b3}
C {lab_pin.sym} 1020 380 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 500 0 0 {name=M40 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l157 lab=b3}
C {lab_pin.sym} 980 500 0 0 {name=l158 lab=trim3_b}
C {lab_pin.sym} 1020 530 0 1 {name=l159 lab=bus}
C {lab_pin.sym} 1020 500 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 620 0 0 {name=M41 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 590 0 1 {name=l161 lab=b3}
C {lab_pin.sym} 980 620 0 0 {name=l162 lab=trim3_b}
C {lab_pin.sym} 1020 650 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1020 620 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 380 0 0 {name=M42 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 350 0 1 {name=l165 lab=bus}
C {lab_pin.sym} 1180 380 0 0 {name=l166 lab=trim4}
C {lab_pin.sym} 1220 410 0 1 {name=l167 lab=b4}
C {lab_pin.sym} 1220 380 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=M43 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l169 lab=b4}
C {lab_pin.sym} 1180 500 0 0 {name=l170 lab=trim4_b}
C {lab_pin.sym} 1220 530 0 1 {name=l171 lab=bus}
C {lab_pin.sym} 1220 500 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 620 0 0 {name=M44 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 590 0 1 {name=l173 lab=b4}
C {lab_pin.sym} 1180 620 0 0 {name=l174 lab=trim4_b}
C {lab_pin.sym} 1220 650 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1220 620 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 380 0 0 {name=M45 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 350 0 1 {name=l177 lab=bus}
C {lab_pin.sym} 180 380 0 0 {name=l178 lab=sel_cmp_b}
C {lab_pin.sym} 220 410 0 1 {name=l179 lab=slice}
C {lab_pin.sym} 220 380 0 1 {name=l180 lab=vss}
T {slice joins the bus in normal operation} 240 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=M46 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l181 lab=slice}
C {lab_pin.sym} 180 500 0 0 {name=l182 lab=sel_cmp}
C {lab_pin.sym} 220 530 0 1 {name=l183 lab=bus}
C {lab_pin.sym} 220 500 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=M47 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 590 0 1 {name=l185 lab=slice}
C {lab_pin.sym} 180 620 0 0 {name=l186 lab=sel_cmp}
C {lab_pin.sym} 220 650 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 220 620 0 1 {name=l188 lab=vss}
T {output steering, sized for 20 uA with 1.1 V on iout} 0 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M48 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l189 lab=iout}
C {lab_pin.sym} -20 800 0 0 {name=l190 lab=sel_cmp_b}
C {lab_pin.sym} 20 830 0 1 {name=l191 lab=bus}
C {lab_pin.sym} 20 800 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 920 0 0 {name=M49 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l193 lab=bus}
C {lab_pin.sym} -20 920 0 0 {name=l194 lab=sel_cmp}
C {lab_pin.sym} 20 950 0 1 {name=l195 lab=iout}
C {lab_pin.sym} 20 920 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M50 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l197 lab=icmp}
C {lab_pin.sym} 180 800 0 0 {name=l198 lab=sel_cmp}
C {lab_pin.sym} 220 830 0 1 {name=l199 lab=bus}
C {lab_pin.sym} 220 800 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 920 0 0 {name=M51 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 890 0 1 {name=l201 lab=bus}
C {lab_pin.sym} 180 920 0 0 {name=l202 lab=sel_cmp_b}
C {lab_pin.sym} 220 950 0 1 {name=l203 lab=icmp}
C {lab_pin.sym} 220 920 0 1 {name=l204 lab=vdd}
T {complements of the logic inputs} 600 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M52 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l206 lab=trim0}
C {lab_pin.sym} 620 830 0 1 {name=l207 lab=trim0_b}
C {lab_pin.sym} 620 800 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 920 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 890 0 1 {name=l209 lab=trim0_b}
C {lab_pin.sym} 580 920 0 0 {name=l210 lab=trim0}
C {lab_pin.sym} 620 950 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 620 920 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M54 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l214 lab=trim1}
C {lab_pin.sym} 820 830 0 1 {name=l215 lab=trim1_b}
C {lab_pin.sym} 820 800 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 920 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 890 0 1 {name=l217 lab=trim1_b}
C {lab_pin.sym} 780 920 0 0 {name=l218 lab=trim1}
C {lab_pin.sym} 820 950 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 820 920 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M56 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 980 800 0 0 {name=l222 lab=trim2}
C {lab_pin.sym} 1020 830 0 1 {name=l223 lab=trim2_b}
C {lab_pin.sym} 1020 800 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 920 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 890 0 1 {name=l225 lab=trim2_b}
C {lab_pin.sym} 980 920 0 0 {name=l226 lab=trim2}
C {lab_pin.sym} 1020 950 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1020 920 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M58 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l230 lab=trim3}
C {lab_pin.sym} 1220 830 0 1 {name=l231 lab=trim3_b}
C {lab_pin.sym} 1220 800 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 920 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 890 0 1 {name=l233 lab=trim3_b}
C {lab_pin.sym} 1180 920 0 0 {name=l234 lab=trim3}
C {lab_pin.sym} 1220 950 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1220 920 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=M60 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 1380 800 0 0 {name=l238 lab=trim4}
C {lab_pin.sym} 1420 830 0 1 {name=l239 lab=trim4_b}
C {lab_pin.sym} 1420 800 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 920 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 890 0 1 {name=l241 lab=trim4_b}
C {lab_pin.sym} 1380 920 0 0 {name=l242 lab=trim4}
C {lab_pin.sym} 1420 950 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1420 920 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M62 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l246 lab=sel_cmp}
C {lab_pin.sym} 1620 830 0 1 {name=l247 lab=sel_cmp_b}
C {lab_pin.sym} 1620 800 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 920 0 0 {name=M63 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 890 0 1 {name=l249 lab=sel_cmp_b}
C {lab_pin.sym} 1580 920 0 0 {name=l250 lab=sel_cmp}
C {lab_pin.sym} 1620 950 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1620 920 0 1 {name=l252 lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=pg}
C {ipin.sym} -400 90 0 0 {name=p4 lab=pc}
C {ipin.sym} -400 120 0 0 {name=p5 lab=trim0}
C {ipin.sym} -400 150 0 0 {name=p6 lab=trim1}
C {ipin.sym} -400 180 0 0 {name=p7 lab=trim2}
C {ipin.sym} -400 210 0 0 {name=p8 lab=trim3}
C {ipin.sym} -400 240 0 0 {name=p9 lab=trim4}
C {ipin.sym} -400 270 0 0 {name=p10 lab=sel_cmp}
C {opin.sym} -400 300 0 0 {name=p11 lab=iout}
C {opin.sym} -400 330 0 0 {name=p12 lab=icmp}
