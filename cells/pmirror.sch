v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Collecting mirror, low-voltage cascode} 0 -620 0 0 0.5 0.5 {}
T {mirror units, lvt for headroom at ss, -40 C,} 0 -140 0 0 0.15 0.15 {}
T {80 um2 each for 1% ratio sigma at gm/Id 6} 0 -125 0 0 0.15 0.15 {}
T {cascodes, short: they need not match} 0 60 0 0 0.15 0.15 {}
T {gate line, a metal tie so the trim DAC can name it} 0 -480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -60 0 0 {name=M1 L=4 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -60 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=a0}
C {lab_pin.sym} 120 -60 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 20 0 0 {name=M2 L=0.5 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -10 0 1 {name=l5 lab=a0}
C {lab_pin.sym} 80 20 0 0 {name=l6 lab=pc}
C {lab_pin.sym} 120 50 0 1 {name=l7 lab=sum}
C {lab_pin.sym} 120 20 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=M3 L=4 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -60 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 320 -30 0 1 {name=l11 lab=a1}
C {lab_pin.sym} 320 -60 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 20 0 0 {name=M4 L=0.5 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -10 0 1 {name=l13 lab=a1}
C {lab_pin.sym} 280 20 0 0 {name=l14 lab=pc}
C {lab_pin.sym} 320 50 0 1 {name=l15 lab=o1}
C {lab_pin.sym} 320 20 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -60 0 0 {name=M5 L=4 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -90 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 480 -60 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 520 -30 0 1 {name=l19 lab=a2}
C {lab_pin.sym} 520 -60 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 20 0 0 {name=M6 L=0.5 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -10 0 1 {name=l21 lab=a2}
C {lab_pin.sym} 480 20 0 0 {name=l22 lab=pc}
C {lab_pin.sym} 520 50 0 1 {name=l23 lab=o2}
C {lab_pin.sym} 520 20 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -60 0 0 {name=M7 L=4 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -90 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 680 -60 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 720 -30 0 1 {name=l27 lab=a3}
C {lab_pin.sym} 720 -60 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 20 0 0 {name=M8 L=0.5 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -10 0 1 {name=l29 lab=a3}
C {lab_pin.sym} 680 20 0 0 {name=l30 lab=pc}
C {lab_pin.sym} 720 50 0 1 {name=l31 lab=o3}
C {lab_pin.sym} 720 20 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -60 0 0 {name=M9 L=4 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 880 -60 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 920 -30 0 1 {name=l35 lab=a4}
C {lab_pin.sym} 920 -60 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 20 0 0 {name=M10 L=0.5 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -10 0 1 {name=l37 lab=a4}
C {lab_pin.sym} 880 20 0 0 {name=l38 lab=pc}
C {lab_pin.sym} 920 50 0 1 {name=l39 lab=o4}
C {lab_pin.sym} 920 20 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/res_generic_m1.sym} 100 -420 0 0 {name=R1 W=1 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} 100 -450 0 1 {name=l41 lab=sum}
C {lab_pin.sym} 100 -390 0 1 {name=l42 lab=pg}
T {cascode bias, 1 uA from the ibias line} 300 -560 0 0 0.3 0.3 {}
T {copy of the ibias unit} 360 -500 0 0 0.15 0.15 {}
T {fold to vss} 360 -400 0 0 0.15 0.15 {}
T {weak diode sets pc so each mirror unit keeps} 560 -500 0 0 0.15 0.15 {}
T {about 0.5 V across it at 10 uA} 560 -485 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -460 0 0 {name=M11 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -490 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 280 -460 0 0 {name=l44 lab=ibias}
C {lab_pin.sym} 320 -430 0 1 {name=l45 lab=nb}
C {lab_pin.sym} 320 -460 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -340 0 0 {name=M12 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -370 0 1 {name=l47 lab=nb}
C {lab_pin.sym} 280 -340 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 320 -310 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 320 -340 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -340 0 0 {name=M13 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -370 0 1 {name=l51 lab=pc}
C {lab_pin.sym} 480 -340 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 520 -310 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 520 -340 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -460 0 0 {name=M14 L=8 W=0.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -490 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 480 -460 0 0 {name=l56 lab=pc}
C {lab_pin.sym} 520 -430 0 1 {name=l57 lab=pc}
C {lab_pin.sym} 520 -460 0 1 {name=l58 lab=vdd}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -540 0 0 {name=p3 lab=sum}
C {iopin.sym} -200 -510 0 0 {name=p4 lab=o1}
C {iopin.sym} -200 -480 0 0 {name=p5 lab=o2}
C {iopin.sym} -200 -450 0 0 {name=p6 lab=o3}
C {iopin.sym} -200 -420 0 0 {name=p7 lab=o4}
C {ipin.sym} -200 -390 0 0 {name=p8 lab=ibias}
C {iopin.sym} -200 -360 0 0 {name=p9 lab=pg}
C {iopin.sym} -200 -330 0 0 {name=p10 lab=pc}
