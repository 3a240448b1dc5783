v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Collecting mirror, low-voltage cascode} 0 -520 0 0 0.4 0.4 {}
T {Typed out by cells/pmirror_gen.py. Edit that script, not this file.} 0 -480 0 0 0.2 0.2 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -410 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -380 0 0 {name=p3 lab=sum}
C {iopin.sym} -300 -350 0 0 {name=p4 lab=o1}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=o2}
C {iopin.sym} -300 -290 0 0 {name=p6 lab=o3}
C {iopin.sym} -300 -260 0 0 {name=p7 lab=o4}
C {iopin.sym} -300 -230 0 0 {name=p8 lab=idac}
T {units and low-voltage cascodes, gates on the input} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=M1 L=4 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=sum}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=a0}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {lvt for headroom at ss, -40 C, 80 um2 for 1% ratio sigma at gm/Id 6} 190 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=M2 L=0.5 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=a0}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=pc}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=sum}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vdd}
T {short cascode, need not match} 610 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 0 0 0 {name=M3 L=4 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=sum}
C {lab_pin.sym} 960 30 0 1 {name=l11 lab=a1}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=vdd}
T {matched unit} 1030 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 0 0 0 {name=M4 L=0.5 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l13 lab=a1}
C {lab_pin.sym} 1340 0 0 0 {name=l14 lab=pc}
C {lab_pin.sym} 1380 30 0 1 {name=l15 lab=o1}
C {lab_pin.sym} 1380 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 170 0 0 {name=M5 L=4 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 140 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 80 170 0 0 {name=l18 lab=sum}
C {lab_pin.sym} 120 200 0 1 {name=l19 lab=a2}
C {lab_pin.sym} 120 170 0 1 {name=l20 lab=vdd}
T {matched unit} 190 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 170 0 0 {name=M6 L=0.5 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 140 0 1 {name=l21 lab=a2}
C {lab_pin.sym} 500 170 0 0 {name=l22 lab=pc}
C {lab_pin.sym} 540 200 0 1 {name=l23 lab=o2}
C {lab_pin.sym} 540 170 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 170 0 0 {name=M7 L=4 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 140 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 920 170 0 0 {name=l26 lab=sum}
C {lab_pin.sym} 960 200 0 1 {name=l27 lab=a3}
C {lab_pin.sym} 960 170 0 1 {name=l28 lab=vdd}
T {matched unit} 1030 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 170 0 0 {name=M8 L=0.5 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 140 0 1 {name=l29 lab=a3}
C {lab_pin.sym} 1340 170 0 0 {name=l30 lab=pc}
C {lab_pin.sym} 1380 200 0 1 {name=l31 lab=o3}
C {lab_pin.sym} 1380 170 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 340 0 0 {name=M9 L=4 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 310 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 80 340 0 0 {name=l34 lab=sum}
C {lab_pin.sym} 120 370 0 1 {name=l35 lab=a4}
C {lab_pin.sym} 120 340 0 1 {name=l36 lab=vdd}
T {matched unit} 190 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 340 0 0 {name=M10 L=0.5 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 310 0 1 {name=l37 lab=a4}
C {lab_pin.sym} 500 340 0 0 {name=l38 lab=pc}
C {lab_pin.sym} 540 370 0 1 {name=l39 lab=o4}
C {lab_pin.sym} 540 340 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 340 0 0 {name=M11 L=4 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 310 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 920 340 0 0 {name=l42 lab=sum}
C {lab_pin.sym} 960 370 0 1 {name=l43 lab=a5}
C {lab_pin.sym} 960 340 0 1 {name=l44 lab=vdd}
T {fifth copy, into the trim DAC} 1030 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 340 0 0 {name=M12 L=0.5 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 310 0 1 {name=l45 lab=a5}
C {lab_pin.sym} 1340 340 0 0 {name=l46 lab=pc}
C {lab_pin.sym} 1380 370 0 1 {name=l47 lab=idac}
C {lab_pin.sym} 1380 340 0 1 {name=l48 lab=vdd}
T {cascode bias from a replica unit} 0 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 650 0 0 {name=M13 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 620 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 80 650 0 0 {name=l50 lab=sum}
C {lab_pin.sym} 120 680 0 1 {name=l51 lab=nr}
C {lab_pin.sym} 120 650 0 1 {name=l52 lab=vdd}
T {a fifth of a unit, so pc follows the knee as I moves} 190 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 650 0 0 {name=M14 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 620 0 1 {name=l53 lab=nr}
C {lab_pin.sym} 500 650 0 0 {name=l54 lab=nr}
C {lab_pin.sym} 540 680 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 540 650 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 650 0 0 {name=M15 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 620 0 1 {name=l57 lab=pc}
C {lab_pin.sym} 920 650 0 0 {name=l58 lab=nr}
C {lab_pin.sym} 960 680 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 960 650 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 650 0 0 {name=M16 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 620 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1340 650 0 0 {name=l62 lab=pc}
C {lab_pin.sym} 1380 680 0 1 {name=l63 lab=pc}
C {lab_pin.sym} 1380 650 0 1 {name=l64 lab=vdd}
T {leaves the units 0.27 to 0.52 V over the corners at 10 to 20 uA} 1450 610 0 0 0.2 0.2 {}
