v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -80 0 0 {name=p1 lab=outp}
C {iopin.sym} -300 -50 0 0 {name=p2 lab=outn}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=sump}
C {iopin.sym} -300 10 0 0 {name=p4 lab=sumn}
C {iopin.sym} -300 40 0 0 {name=p5 lab=vcm}
C {ipin.sym} -300 70 0 0 {name=p6 lab=amp}
C {ipin.sym} -300 100 0 0 {name=p7 lab=amp_b}
C {iopin.sym} -300 130 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p9 lab=vss}
T {each summing node sees both output plates through equal units, so only the common mode is fed back} -300 -250 0 0 0.2 0.2 {}
T {sense_p to sump} 0 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=CPP1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 1 {name=l1 lab=sump}
C {lab_pin.sym} 0 -220 0 1 {name=l2 lab=sense_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -250 0 0 {name=CPP2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 -280 0 1 {name=l3 lab=sump}
C {lab_pin.sym} 60 -220 0 1 {name=l4 lab=sense_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -250 0 0 {name=CPP3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -280 0 1 {name=l5 lab=sump}
C {lab_pin.sym} 120 -220 0 1 {name=l6 lab=sense_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -250 0 0 {name=CPP4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 -280 0 1 {name=l7 lab=sump}
C {lab_pin.sym} 180 -220 0 1 {name=l8 lab=sense_p}
T {sense_p to sumn} 240 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -250 0 0 {name=CPN1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -280 0 1 {name=l9 lab=sumn}
C {lab_pin.sym} 240 -220 0 1 {name=l10 lab=sense_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -250 0 0 {name=CPN2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -280 0 1 {name=l11 lab=sumn}
C {lab_pin.sym} 300 -220 0 1 {name=l12 lab=sense_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -250 0 0 {name=CPN3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -280 0 1 {name=l13 lab=sumn}
C {lab_pin.sym} 360 -220 0 1 {name=l14 lab=sense_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -250 0 0 {name=CPN4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l15 lab=sumn}
C {lab_pin.sym} 420 -220 0 1 {name=l16 lab=sense_p}
T {sense_n to sump} 480 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -250 0 0 {name=CNP1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -280 0 1 {name=l17 lab=sump}
C {lab_pin.sym} 480 -220 0 1 {name=l18 lab=sense_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -250 0 0 {name=CNP2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -280 0 1 {name=l19 lab=sump}
C {lab_pin.sym} 540 -220 0 1 {name=l20 lab=sense_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -250 0 0 {name=CNP3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -280 0 1 {name=l21 lab=sump}
C {lab_pin.sym} 600 -220 0 1 {name=l22 lab=sense_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -250 0 0 {name=CNP4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 -280 0 1 {name=l23 lab=sump}
C {lab_pin.sym} 660 -220 0 1 {name=l24 lab=sense_n}
T {sense_n to sumn} 720 -350 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -250 0 0 {name=CNN1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l25 lab=sumn}
C {lab_pin.sym} 720 -220 0 1 {name=l26 lab=sense_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -250 0 0 {name=CNN2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -280 0 1 {name=l27 lab=sumn}
C {lab_pin.sym} 780 -220 0 1 {name=l28 lab=sense_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -250 0 0 {name=CNN3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -280 0 1 {name=l29 lab=sumn}
C {lab_pin.sym} 840 -220 0 1 {name=l30 lab=sense_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -250 0 0 {name=CNN4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -280 0 1 {name=l31 lab=sumn}
C {lab_pin.sym} 900 -220 0 1 {name=l32 lab=sense_n}
T {4 units each, which halves the common-mode gain to about 9. The common mode rang at ss with 8 units} 0 -400 0 0 0.2 0.2 {}
T {output plates on the outputs in amplify and at vcm otherwise} 0 -100 0 0 0.3 0.3 {}
T {lvt pairs, so that vcm still passes at ss, 1.71 V, -20 C} 0 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MO1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l33 lab=amp}
C {lab_pin.sym} 20 -30 0 1 {name=l34 lab=outp}
C {lab_pin.sym} 20 30 0 1 {name=l35 lab=sense_p}
C {lab_pin.sym} 20 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 0 0 0 {name=MO1P W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 0 0 0 {name=l37 lab=amp_b}
C {lab_pin.sym} 140 30 0 1 {name=l38 lab=outp}
C {lab_pin.sym} 140 -30 0 1 {name=l39 lab=sense_p}
C {lab_pin.sym} 140 0 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MR1N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l41 lab=amp_b}
C {lab_pin.sym} 20 120 0 1 {name=l42 lab=vcm}
C {lab_pin.sym} 20 180 0 1 {name=l43 lab=sense_p}
C {lab_pin.sym} 20 150 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 150 0 0 {name=MR1P W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 150 0 0 {name=l45 lab=amp}
C {lab_pin.sym} 140 180 0 1 {name=l46 lab=vcm}
C {lab_pin.sym} 140 120 0 1 {name=l47 lab=sense_p}
C {lab_pin.sym} 140 150 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MO2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l49 lab=amp}
C {lab_pin.sym} 520 -30 0 1 {name=l50 lab=outn}
C {lab_pin.sym} 520 30 0 1 {name=l51 lab=sense_n}
C {lab_pin.sym} 520 0 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 0 0 {name=MO2P W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 0 0 0 {name=l53 lab=amp_b}
C {lab_pin.sym} 640 30 0 1 {name=l54 lab=outn}
C {lab_pin.sym} 640 -30 0 1 {name=l55 lab=sense_n}
C {lab_pin.sym} 640 0 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 150 0 0 {name=MR2N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l57 lab=amp_b}
C {lab_pin.sym} 520 120 0 1 {name=l58 lab=vcm}
C {lab_pin.sym} 520 180 0 1 {name=l59 lab=sense_n}
C {lab_pin.sym} 520 150 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 150 0 0 {name=MR2P W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 150 0 0 {name=l61 lab=amp}
C {lab_pin.sym} 640 180 0 1 {name=l62 lab=vcm}
C {lab_pin.sym} 640 120 0 1 {name=l63 lab=sense_n}
C {lab_pin.sym} 640 150 0 1 {name=l64 lab=vdd}
