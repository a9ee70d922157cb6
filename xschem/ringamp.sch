v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -80 0 0 {name=p1 lab=in}
C {opin.sym} -300 -50 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=az}
C {ipin.sym} -300 10 0 0 {name=p4 lab=az_b}
C {ipin.sym} -300 40 0 0 {name=p5 lab=en}
C {ipin.sym} -300 70 0 0 {name=p6 lab=en_b}
C {ipin.sym} -300 100 0 0 {name=p9 lab=amp}
C {ipin.sym} -300 130 0 0 {name=p10 lab=amp_b}
C {iopin.sym} -300 160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 190 0 0 {name=p8 lab=vss}
T {offset storage, top plates on the summing node} 0 -800 0 0 0.3 0.3 {}
T {24 units, for 5e-9 V2 of frozen 2kT/C noise in band at 85 C and cap_low, about 100 times the first gate} 0 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -700 0 0 {name=CAZ1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -730 0 1 {name=l1 lab=in}
C {lab_pin.sym} 0 -670 0 1 {name=l2 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -700 0 0 {name=CAZ2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 -730 0 1 {name=l3 lab=in}
C {lab_pin.sym} 60 -670 0 1 {name=l4 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -700 0 0 {name=CAZ3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -730 0 1 {name=l5 lab=in}
C {lab_pin.sym} 120 -670 0 1 {name=l6 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -700 0 0 {name=CAZ4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 -730 0 1 {name=l7 lab=in}
C {lab_pin.sym} 180 -670 0 1 {name=l8 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -700 0 0 {name=CAZ5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -730 0 1 {name=l9 lab=in}
C {lab_pin.sym} 240 -670 0 1 {name=l10 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -700 0 0 {name=CAZ6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -730 0 1 {name=l11 lab=in}
C {lab_pin.sym} 300 -670 0 1 {name=l12 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -700 0 0 {name=CAZ7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -730 0 1 {name=l13 lab=in}
C {lab_pin.sym} 360 -670 0 1 {name=l14 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -700 0 0 {name=CAZ8 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l15 lab=in}
C {lab_pin.sym} 420 -670 0 1 {name=l16 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -700 0 0 {name=CAZ9 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -730 0 1 {name=l17 lab=in}
C {lab_pin.sym} 480 -670 0 1 {name=l18 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -700 0 0 {name=CAZ10 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -730 0 1 {name=l19 lab=in}
C {lab_pin.sym} 540 -670 0 1 {name=l20 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -700 0 0 {name=CAZ11 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -730 0 1 {name=l21 lab=in}
C {lab_pin.sym} 600 -670 0 1 {name=l22 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -700 0 0 {name=CAZ12 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 -730 0 1 {name=l23 lab=in}
C {lab_pin.sym} 660 -670 0 1 {name=l24 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=CAZ13 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 1 {name=l25 lab=in}
C {lab_pin.sym} 0 -570 0 1 {name=l26 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -600 0 0 {name=CAZ14 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 -630 0 1 {name=l27 lab=in}
C {lab_pin.sym} 60 -570 0 1 {name=l28 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -600 0 0 {name=CAZ15 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -630 0 1 {name=l29 lab=in}
C {lab_pin.sym} 120 -570 0 1 {name=l30 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -600 0 0 {name=CAZ16 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 -630 0 1 {name=l31 lab=in}
C {lab_pin.sym} 180 -570 0 1 {name=l32 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -600 0 0 {name=CAZ17 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -630 0 1 {name=l33 lab=in}
C {lab_pin.sym} 240 -570 0 1 {name=l34 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -600 0 0 {name=CAZ18 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -630 0 1 {name=l35 lab=in}
C {lab_pin.sym} 300 -570 0 1 {name=l36 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -600 0 0 {name=CAZ19 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -630 0 1 {name=l37 lab=in}
C {lab_pin.sym} 360 -570 0 1 {name=l38 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -600 0 0 {name=CAZ20 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l39 lab=in}
C {lab_pin.sym} 420 -570 0 1 {name=l40 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -600 0 0 {name=CAZ21 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -630 0 1 {name=l41 lab=in}
C {lab_pin.sym} 480 -570 0 1 {name=l42 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -600 0 0 {name=CAZ22 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -630 0 1 {name=l43 lab=in}
C {lab_pin.sym} 540 -570 0 1 {name=l44 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -600 0 0 {name=CAZ23 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -630 0 1 {name=l45 lab=in}
C {lab_pin.sym} 600 -570 0 1 {name=l46 lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -600 0 0 {name=CAZ24 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 -630 0 1 {name=l47 lab=in}
C {lab_pin.sym} 660 -570 0 1 {name=l48 lab=gate}
T {auto-zero switches} 0 -420 0 0 0.3 0.3 {}
T {smallest regular-threshold pairs: lvt switches leaked enough at ff, 85 C to move the stored trip points by mV before amplify} 0 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=MZN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -350 0 0 {name=l49 lab=az}
C {lab_pin.sym} 20 -380 0 1 {name=l50 lab=first}
C {lab_pin.sym} 20 -320 0 1 {name=l51 lab=gate}
C {lab_pin.sym} 20 -350 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 -350 0 0 {name=MZP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -350 0 0 {name=l53 lab=az_b}
C {lab_pin.sym} 140 -320 0 1 {name=l54 lab=first}
C {lab_pin.sym} 140 -380 0 1 {name=l55 lab=gate}
C {lab_pin.sym} 140 -350 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -350 0 0 {name=MZ2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -350 0 0 {name=l57 lab=az}
C {lab_pin.sym} 320 -380 0 1 {name=l58 lab=middle}
C {lab_pin.sym} 320 -320 0 1 {name=l59 lab=gate2}
C {lab_pin.sym} 320 -350 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 -350 0 0 {name=MZ2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -350 0 0 {name=l61 lab=az_b}
C {lab_pin.sym} 440 -320 0 1 {name=l62 lab=middle}
C {lab_pin.sym} 440 -380 0 1 {name=l63 lab=gate2}
C {lab_pin.sym} 440 -350 0 1 {name=l64 lab=vdd}
T {second stage shorted from its resistor tap} 300 -370 0 0 0.2 0.2 {}
T {first inverter} 0 -170 0 0 0.3 0.3 {}
T {on with az or en} 0 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MH1A W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l65 lab=az_b}
C {lab_pin.sym} 20 -50 0 1 {name=l66 lab=head1}
C {lab_pin.sym} 20 -110 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 -80 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 -80 0 0 {name=MH1B W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -80 0 0 {name=l69 lab=en_b}
C {lab_pin.sym} 140 -50 0 1 {name=l70 lab=head1}
C {lab_pin.sym} 140 -110 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 140 -80 0 1 {name=l72 lab=vdd}
T {wide, because the az and en paths must drop the same few mV or the stored trip point is off by the difference} 200 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 30 0 0 {name=MP1 W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 30 0 0 {name=l73 lab=gate}
C {lab_pin.sym} 20 60 0 1 {name=l74 lab=first}
C {lab_pin.sym} 20 0 0 1 {name=l75 lab=head1}
C {lab_pin.sym} 20 30 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 130 0 0 {name=MN1 W=0.42 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 130 0 0 {name=l77 lab=gate}
C {lab_pin.sym} 20 100 0 1 {name=l78 lab=first}
C {lab_pin.sym} 20 160 0 1 {name=l79 lab=foot1}
C {lab_pin.sym} 20 130 0 1 {name=l80 lab=vss}
T {short channels for a fast first node, about 9 uA at the trip point at tt} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MF1A W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l81 lab=az}
C {lab_pin.sym} 20 210 0 1 {name=l82 lab=foot1}
C {lab_pin.sym} 20 270 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 240 0 0 {name=MF1B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 240 0 0 {name=l85 lab=en}
C {lab_pin.sym} 140 210 0 1 {name=l86 lab=foot1}
C {lab_pin.sym} 140 270 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 140 240 0 1 {name=l88 lab=vss}
T {second inverter, split by the dead-zone resistor} 700 -170 0 0 0.3 0.3 {}
T {on with az or en} 700 -145 0 0 0.2 0.2 {}
T {wide for matching: with 0.6 and 0.42 um the current mismatch spread the dead zone by 20 mV a sigma at ff, -20 C} 700 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 30 0 0 {name=CST1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 0 0 1 {name=l89 lab=first}
C {lab_pin.sym} 500 60 0 1 {name=l90 lab=gate2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 30 0 0 {name=CST2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 0 0 1 {name=l91 lab=first}
C {lab_pin.sym} 560 60 0 1 {name=l92 lab=gate2}
T {stores the second trip point too, because the second-stage mismatch divided by the first-stage gain left about 60 mV at the output} 500 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -80 0 0 {name=MH2A W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -80 0 0 {name=l93 lab=az_b}
C {lab_pin.sym} 720 -50 0 1 {name=l94 lab=head2}
C {lab_pin.sym} 720 -110 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 720 -80 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 820 -80 0 0 {name=MH2B W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -80 0 0 {name=l97 lab=en_b}
C {lab_pin.sym} 840 -50 0 1 {name=l98 lab=head2}
C {lab_pin.sym} 840 -110 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 840 -80 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 30 0 0 {name=MP2 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 30 0 0 {name=l101 lab=gate2}
C {lab_pin.sym} 720 60 0 1 {name=l102 lab=drive_p}
C {lab_pin.sym} 720 0 0 1 {name=l103 lab=head2}
C {lab_pin.sym} 720 30 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 80 0 0 {name=R1 L=5.525 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 820 50 0 1 {name=l105 lab=drive_p}
C {lab_pin.sym} 820 110 0 1 {name=l106 lab=middle}
C {lab_pin.sym} 800 80 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 180 0 0 {name=R2 L=5.525 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 820 150 0 1 {name=l108 lab=middle}
C {lab_pin.sym} 820 210 0 1 {name=l109 lab=drive_n}
C {lab_pin.sym} 800 180 0 0 {name=l110 lab=vss}
T {2 x 6 kohm: the dead zone is the second-stage current times both, and 2 x 24 kohm left the output stage 0.4 uA at ff, 1.71 V, -20 C, where the output crawled} 860 130 0 0 0.2 0.2 {}
T {dead-zone clamp} 980 -170 0 0 0.3 0.3 {}
T {the lvt diode holds the dead zone near 0.55 V where the second stage runs hot (ff, 85 C, high poly, 1.89 V): without it 0.62 V there settled by 111 ns in place of 76 ns} 980 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -80 0 0 {name=MDZ W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -80 0 0 {name=l147 lab=drive_p}
C {lab_pin.sym} 1020 -110 0 1 {name=l148 lab=drive_p}
C {lab_pin.sym} 1020 -50 0 1 {name=l149 lab=drive_n}
C {lab_pin.sym} 1020 -80 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 230 0 0 {name=MN2 W=0.84 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 230 0 0 {name=l111 lab=gate2}
C {lab_pin.sym} 720 200 0 1 {name=l112 lab=drive_n}
C {lab_pin.sym} 720 260 0 1 {name=l113 lab=foot2}
C {lab_pin.sym} 720 230 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 340 0 0 {name=MF2A W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 340 0 0 {name=l115 lab=az}
C {lab_pin.sym} 720 310 0 1 {name=l116 lab=foot2}
C {lab_pin.sym} 720 370 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 720 340 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 340 0 0 {name=MF2B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 340 0 0 {name=l119 lab=en}
C {lab_pin.sym} 840 310 0 1 {name=l120 lab=foot2}
C {lab_pin.sym} 840 370 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 840 340 0 1 {name=l122 lab=vss}
T {output stage} 1300 -170 0 0 0.3 0.3 {}
T {only with amp: the first two stages wake a tick early, but the output waits for the loop to close} 1300 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -80 0 0 {name=MH3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -80 0 0 {name=l123 lab=amp_b}
C {lab_pin.sym} 1320 -50 0 1 {name=l124 lab=head3}
C {lab_pin.sym} 1320 -110 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1320 -80 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 30 0 0 {name=MP3 W=4 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l127 lab=drive_p}
C {lab_pin.sym} 1320 60 0 1 {name=l128 lab=out}
C {lab_pin.sym} 1320 0 0 1 {name=l129 lab=head3}
C {lab_pin.sym} 1320 30 0 1 {name=l130 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 130 0 0 {name=MN3 W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 130 0 0 {name=l131 lab=drive_n}
C {lab_pin.sym} 1320 100 0 1 {name=l132 lab=out}
C {lab_pin.sym} 1320 160 0 1 {name=l133 lab=foot3}
C {lab_pin.sym} 1320 130 0 1 {name=l134 lab=vss}
T {longer channels for output resistance, since the loop gain at ff was 30 with 0.15 um} 1360 80 0 0 0.2 0.2 {}
T {wide for current at the settled point, which is least at ff and cold} 1360 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 240 0 0 {name=MF3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 240 0 0 {name=l135 lab=amp}
C {lab_pin.sym} 1320 210 0 1 {name=l136 lab=foot3}
C {lab_pin.sym} 1320 270 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1320 240 0 1 {name=l138 lab=vss}
