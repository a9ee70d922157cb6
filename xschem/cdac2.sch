v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -250 0 0 {name=p1 lab=top}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=vin}
C {iopin.sym} -300 -190 0 0 {name=p3 lab=vrefp}
C {iopin.sym} -300 -160 0 0 {name=p4 lab=vrefn}
C {iopin.sym} -300 -130 0 0 {name=p5 lab=vcm}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=smp}
C {ipin.sym} -300 -70 0 0 {name=p7 lab=smp_b}
C {ipin.sym} -300 -40 0 0 {name=p8 lab=tsmp}
C {ipin.sym} -300 -10 0 0 {name=p9 lab=tsmp_b}
C {ipin.sym} -300 20 0 0 {name=p10 lab=hi_b0}
C {ipin.sym} -300 50 0 0 {name=p11 lab=hi_b1}
C {ipin.sym} -300 80 0 0 {name=p12 lab=hi_b2}
C {ipin.sym} -300 110 0 0 {name=p13 lab=hi_b3}
C {ipin.sym} -300 140 0 0 {name=p14 lab=hi_b4}
C {ipin.sym} -300 170 0 0 {name=p15 lab=hi_b5}
C {ipin.sym} -300 200 0 0 {name=p16 lab=lo0}
C {ipin.sym} -300 230 0 0 {name=p17 lab=lo1}
C {ipin.sym} -300 260 0 0 {name=p18 lab=lo2}
C {ipin.sym} -300 290 0 0 {name=p19 lab=lo3}
C {ipin.sym} -300 320 0 0 {name=p20 lab=lo4}
C {ipin.sym} -300 350 0 0 {name=p21 lab=lo5}
C {ipin.sym} -300 380 0 0 {name=p22 lab=mid0}
C {ipin.sym} -300 410 0 0 {name=p23 lab=mid1}
C {ipin.sym} -300 440 0 0 {name=p24 lab=mid2}
C {ipin.sym} -300 470 0 0 {name=p25 lab=mid3}
C {ipin.sym} -300 500 0 0 {name=p26 lab=mid4}
C {ipin.sym} -300 530 0 0 {name=p27 lab=mid5}
C {ipin.sym} -300 560 0 0 {name=p28 lab=mid_b0}
C {ipin.sym} -300 590 0 0 {name=p29 lab=mid_b1}
C {ipin.sym} -300 620 0 0 {name=p30 lab=mid_b2}
C {ipin.sym} -300 650 0 0 {name=p31 lab=mid_b3}
C {ipin.sym} -300 680 0 0 {name=p32 lab=mid_b4}
C {ipin.sym} -300 710 0 0 {name=p33 lab=mid_b5}
C {iopin.sym} -300 740 0 0 {name=p34 lab=vdd}
C {iopin.sym} -300 770 0 0 {name=p35 lab=vss}
T {top plate switch} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MTn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=top}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=tsmp}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vcm}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {one unit tgate keeps the top plate lean, and its 14 ns with 1.5 pF at ss still settles long before tsmp falls} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -300 0 0 {name=MTp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 -330 0 1 {name=l5 lab=top}
C {lab_pin.sym} 100 -300 0 0 {name=l6 lab=tsmp_b}
C {lab_pin.sym} 140 -270 0 1 {name=l7 lab=vcm}
C {lab_pin.sym} 140 -300 0 1 {name=l8 lab=vdd}
T {wire load estimate, met4 top plate over 77 units and the route to the comparator} 400 -400 0 0 0.3 0.3 {}
C {capa.sym} 400 -300 0 0 {name=CWT value=8f}
C {lab_pin.sym} 400 -330 0 1 {name=l9 lab=top}
C {lab_pin.sym} 400 -270 0 1 {name=l10 lab=vss}
T {bit 0, 32 units} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 W=1 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=vrefp}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=hi_b0}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=bottom0}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=vdd}
T {one W 1 pmos per 10 units, so a bit settles to 0.1 LSB in about 16 ns at ss} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN0 W=0.5 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l15 lab=bottom0}
C {lab_pin.sym} 280 0 0 0 {name=l16 lab=lo0}
C {lab_pin.sym} 320 30 0 1 {name=l17 lab=vrefn}
C {lab_pin.sym} 320 0 0 1 {name=l18 lab=vss}
T {one W 0.5 nmos per 25 units, the nmos has far more drive at 0.5 V} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MM0n W=1 L=0.15 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l19 lab=bottom0}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=mid0}
C {lab_pin.sym} 620 30 0 1 {name=l21 lab=vcm}
C {lab_pin.sym} 620 0 0 1 {name=l22 lab=vss}
T {one unit tgate per 10 units, 9 kohm each at vcm at ss} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MM0p W=2 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l23 lab=bottom0}
C {lab_pin.sym} 700 0 0 0 {name=l24 lab=mid_b0}
C {lab_pin.sym} 740 30 0 1 {name=l25 lab=vcm}
C {lab_pin.sym} 740 0 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MS0n W=1 L=0.15 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l27 lab=vin}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=smp}
C {lab_pin.sym} 1020 30 0 1 {name=l29 lab=bottom0}
C {lab_pin.sym} 1020 0 0 1 {name=l30 lab=vss}
T {one unit tgate per 8 units, so the pole added on the ring-amplifier output stays near 1.5 ns at ss} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=MS0p W=2 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l31 lab=vin}
C {lab_pin.sym} 1100 0 0 0 {name=l32 lab=smp_b}
C {lab_pin.sym} 1140 30 0 1 {name=l33 lab=bottom0}
C {lab_pin.sym} 1140 0 0 1 {name=l34 lab=vdd}
C {capa.sym} 1400 0 0 0 {name=CWB0 value=16f}
C {lab_pin.sym} 1400 -30 0 1 {name=l35 lab=bottom0}
C {lab_pin.sym} 1400 30 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C0_0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l37 lab=top}
C {lab_pin.sym} 1600 30 0 1 {name=l38 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=C0_1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l39 lab=top}
C {lab_pin.sym} 1680 30 0 1 {name=l40 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 0 0 0 {name=C0_2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 1 {name=l41 lab=top}
C {lab_pin.sym} 1760 30 0 1 {name=l42 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 0 0 0 {name=C0_3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l43 lab=top}
C {lab_pin.sym} 1840 30 0 1 {name=l44 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 0 0 0 {name=C0_4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l45 lab=top}
C {lab_pin.sym} 1920 30 0 1 {name=l46 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C0_5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l47 lab=top}
C {lab_pin.sym} 2000 30 0 1 {name=l48 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 0 0 0 {name=C0_6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 1 {name=l49 lab=top}
C {lab_pin.sym} 2080 30 0 1 {name=l50 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 0 0 0 {name=C0_7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 1 {name=l51 lab=top}
C {lab_pin.sym} 2160 30 0 1 {name=l52 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 0 0 0 {name=C0_8 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 -30 0 1 {name=l53 lab=top}
C {lab_pin.sym} 2240 30 0 1 {name=l54 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 0 0 0 {name=C0_9 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l55 lab=top}
C {lab_pin.sym} 2320 30 0 1 {name=l56 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C0_10 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l57 lab=top}
C {lab_pin.sym} 2400 30 0 1 {name=l58 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 0 0 0 {name=C0_11 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2480 -30 0 1 {name=l59 lab=top}
C {lab_pin.sym} 2480 30 0 1 {name=l60 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 0 0 0 {name=C0_12 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2560 -30 0 1 {name=l61 lab=top}
C {lab_pin.sym} 2560 30 0 1 {name=l62 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 0 0 0 {name=C0_13 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2640 -30 0 1 {name=l63 lab=top}
C {lab_pin.sym} 2640 30 0 1 {name=l64 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 0 0 0 {name=C0_14 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l65 lab=top}
C {lab_pin.sym} 2720 30 0 1 {name=l66 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=C0_15 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l67 lab=top}
C {lab_pin.sym} 2800 30 0 1 {name=l68 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 100 0 0 {name=C0_16 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 70 0 1 {name=l69 lab=top}
C {lab_pin.sym} 1600 130 0 1 {name=l70 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 100 0 0 {name=C0_17 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 70 0 1 {name=l71 lab=top}
C {lab_pin.sym} 1680 130 0 1 {name=l72 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 100 0 0 {name=C0_18 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 70 0 1 {name=l73 lab=top}
C {lab_pin.sym} 1760 130 0 1 {name=l74 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 100 0 0 {name=C0_19 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 70 0 1 {name=l75 lab=top}
C {lab_pin.sym} 1840 130 0 1 {name=l76 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 100 0 0 {name=C0_20 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l77 lab=top}
C {lab_pin.sym} 1920 130 0 1 {name=l78 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 100 0 0 {name=C0_21 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 70 0 1 {name=l79 lab=top}
C {lab_pin.sym} 2000 130 0 1 {name=l80 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 100 0 0 {name=C0_22 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 70 0 1 {name=l81 lab=top}
C {lab_pin.sym} 2080 130 0 1 {name=l82 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 100 0 0 {name=C0_23 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 70 0 1 {name=l83 lab=top}
C {lab_pin.sym} 2160 130 0 1 {name=l84 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 100 0 0 {name=C0_24 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 70 0 1 {name=l85 lab=top}
C {lab_pin.sym} 2240 130 0 1 {name=l86 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 100 0 0 {name=C0_25 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l87 lab=top}
C {lab_pin.sym} 2320 130 0 1 {name=l88 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 100 0 0 {name=C0_26 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 70 0 1 {name=l89 lab=top}
C {lab_pin.sym} 2400 130 0 1 {name=l90 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 100 0 0 {name=C0_27 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2480 70 0 1 {name=l91 lab=top}
C {lab_pin.sym} 2480 130 0 1 {name=l92 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 100 0 0 {name=C0_28 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2560 70 0 1 {name=l93 lab=top}
C {lab_pin.sym} 2560 130 0 1 {name=l94 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 100 0 0 {name=C0_29 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2640 70 0 1 {name=l95 lab=top}
C {lab_pin.sym} 2640 130 0 1 {name=l96 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 100 0 0 {name=C0_30 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2720 70 0 1 {name=l97 lab=top}
C {lab_pin.sym} 2720 130 0 1 {name=l98 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 100 0 0 {name=C0_31 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 70 0 1 {name=l99 lab=top}
C {lab_pin.sym} 2800 130 0 1 {name=l100 lab=bottom0}
T {bit 1, 16 units} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l101 lab=vrefp}
C {lab_pin.sym} -20 400 0 0 {name=l102 lab=hi_b1}
C {lab_pin.sym} 20 430 0 1 {name=l103 lab=bottom1}
C {lab_pin.sym} 20 400 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l105 lab=bottom1}
C {lab_pin.sym} 280 400 0 0 {name=l106 lab=lo1}
C {lab_pin.sym} 320 430 0 1 {name=l107 lab=vrefn}
C {lab_pin.sym} 320 400 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MM1n W=1 L=0.15 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l109 lab=bottom1}
C {lab_pin.sym} 580 400 0 0 {name=l110 lab=mid1}
C {lab_pin.sym} 620 430 0 1 {name=l111 lab=vcm}
C {lab_pin.sym} 620 400 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 400 0 0 {name=MM1p W=2 L=0.35 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l113 lab=bottom1}
C {lab_pin.sym} 700 400 0 0 {name=l114 lab=mid_b1}
C {lab_pin.sym} 740 430 0 1 {name=l115 lab=vcm}
C {lab_pin.sym} 740 400 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 400 0 0 {name=MS1n W=1 L=0.15 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l117 lab=vin}
C {lab_pin.sym} 980 400 0 0 {name=l118 lab=smp}
C {lab_pin.sym} 1020 430 0 1 {name=l119 lab=bottom1}
C {lab_pin.sym} 1020 400 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 400 0 0 {name=MS1p W=2 L=0.35 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 370 0 1 {name=l121 lab=vin}
C {lab_pin.sym} 1100 400 0 0 {name=l122 lab=smp_b}
C {lab_pin.sym} 1140 430 0 1 {name=l123 lab=bottom1}
C {lab_pin.sym} 1140 400 0 1 {name=l124 lab=vdd}
C {capa.sym} 1400 400 0 0 {name=CWB1 value=9f}
C {lab_pin.sym} 1400 370 0 1 {name=l125 lab=bottom1}
C {lab_pin.sym} 1400 430 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=C1_0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 1 {name=l127 lab=top}
C {lab_pin.sym} 1600 430 0 1 {name=l128 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 400 0 0 {name=C1_1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 370 0 1 {name=l129 lab=top}
C {lab_pin.sym} 1680 430 0 1 {name=l130 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 400 0 0 {name=C1_2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 370 0 1 {name=l131 lab=top}
C {lab_pin.sym} 1760 430 0 1 {name=l132 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 400 0 0 {name=C1_3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 370 0 1 {name=l133 lab=top}
C {lab_pin.sym} 1840 430 0 1 {name=l134 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 400 0 0 {name=C1_4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l135 lab=top}
C {lab_pin.sym} 1920 430 0 1 {name=l136 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=C1_5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 1 {name=l137 lab=top}
C {lab_pin.sym} 2000 430 0 1 {name=l138 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 400 0 0 {name=C1_6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 370 0 1 {name=l139 lab=top}
C {lab_pin.sym} 2080 430 0 1 {name=l140 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 400 0 0 {name=C1_7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 370 0 1 {name=l141 lab=top}
C {lab_pin.sym} 2160 430 0 1 {name=l142 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 400 0 0 {name=C1_8 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 370 0 1 {name=l143 lab=top}
C {lab_pin.sym} 2240 430 0 1 {name=l144 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 400 0 0 {name=C1_9 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l145 lab=top}
C {lab_pin.sym} 2320 430 0 1 {name=l146 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=C1_10 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 370 0 1 {name=l147 lab=top}
C {lab_pin.sym} 2400 430 0 1 {name=l148 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 400 0 0 {name=C1_11 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2480 370 0 1 {name=l149 lab=top}
C {lab_pin.sym} 2480 430 0 1 {name=l150 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 400 0 0 {name=C1_12 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2560 370 0 1 {name=l151 lab=top}
C {lab_pin.sym} 2560 430 0 1 {name=l152 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 400 0 0 {name=C1_13 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2640 370 0 1 {name=l153 lab=top}
C {lab_pin.sym} 2640 430 0 1 {name=l154 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 400 0 0 {name=C1_14 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l155 lab=top}
C {lab_pin.sym} 2720 430 0 1 {name=l156 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 400 0 0 {name=C1_15 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 370 0 1 {name=l157 lab=top}
C {lab_pin.sym} 2800 430 0 1 {name=l158 lab=bottom1}
T {bit 2, 8 units} 0 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l159 lab=vrefp}
C {lab_pin.sym} -20 700 0 0 {name=l160 lab=hi_b2}
C {lab_pin.sym} 20 730 0 1 {name=l161 lab=bottom2}
C {lab_pin.sym} 20 700 0 1 {name=l162 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l163 lab=bottom2}
C {lab_pin.sym} 280 700 0 0 {name=l164 lab=lo2}
C {lab_pin.sym} 320 730 0 1 {name=l165 lab=vrefn}
C {lab_pin.sym} 320 700 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 700 0 0 {name=MM2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l167 lab=bottom2}
C {lab_pin.sym} 580 700 0 0 {name=l168 lab=mid2}
C {lab_pin.sym} 620 730 0 1 {name=l169 lab=vcm}
C {lab_pin.sym} 620 700 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 700 0 0 {name=MM2p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 670 0 1 {name=l171 lab=bottom2}
C {lab_pin.sym} 700 700 0 0 {name=l172 lab=mid_b2}
C {lab_pin.sym} 740 730 0 1 {name=l173 lab=vcm}
C {lab_pin.sym} 740 700 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 700 0 0 {name=MS2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l175 lab=vin}
C {lab_pin.sym} 980 700 0 0 {name=l176 lab=smp}
C {lab_pin.sym} 1020 730 0 1 {name=l177 lab=bottom2}
C {lab_pin.sym} 1020 700 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 700 0 0 {name=MS2p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 670 0 1 {name=l179 lab=vin}
C {lab_pin.sym} 1100 700 0 0 {name=l180 lab=smp_b}
C {lab_pin.sym} 1140 730 0 1 {name=l181 lab=bottom2}
C {lab_pin.sym} 1140 700 0 1 {name=l182 lab=vdd}
C {capa.sym} 1400 700 0 0 {name=CWB2 value=6f}
C {lab_pin.sym} 1400 670 0 1 {name=l183 lab=bottom2}
C {lab_pin.sym} 1400 730 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 700 0 0 {name=C2_0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 670 0 1 {name=l185 lab=top}
C {lab_pin.sym} 1600 730 0 1 {name=l186 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 700 0 0 {name=C2_1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 670 0 1 {name=l187 lab=top}
C {lab_pin.sym} 1680 730 0 1 {name=l188 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 700 0 0 {name=C2_2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 670 0 1 {name=l189 lab=top}
C {lab_pin.sym} 1760 730 0 1 {name=l190 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 700 0 0 {name=C2_3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 670 0 1 {name=l191 lab=top}
C {lab_pin.sym} 1840 730 0 1 {name=l192 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 700 0 0 {name=C2_4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 670 0 1 {name=l193 lab=top}
C {lab_pin.sym} 1920 730 0 1 {name=l194 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 700 0 0 {name=C2_5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 670 0 1 {name=l195 lab=top}
C {lab_pin.sym} 2000 730 0 1 {name=l196 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 700 0 0 {name=C2_6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 670 0 1 {name=l197 lab=top}
C {lab_pin.sym} 2080 730 0 1 {name=l198 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 700 0 0 {name=C2_7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 670 0 1 {name=l199 lab=top}
C {lab_pin.sym} 2160 730 0 1 {name=l200 lab=bottom2}
T {bit 3, 4 units} 0 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l201 lab=vrefp}
C {lab_pin.sym} -20 1000 0 0 {name=l202 lab=hi_b3}
C {lab_pin.sym} 20 1030 0 1 {name=l203 lab=bottom3}
C {lab_pin.sym} 20 1000 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MN3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l205 lab=bottom3}
C {lab_pin.sym} 280 1000 0 0 {name=l206 lab=lo3}
C {lab_pin.sym} 320 1030 0 1 {name=l207 lab=vrefn}
C {lab_pin.sym} 320 1000 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MM3n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l209 lab=bottom3}
C {lab_pin.sym} 580 1000 0 0 {name=l210 lab=mid3}
C {lab_pin.sym} 620 1030 0 1 {name=l211 lab=vcm}
C {lab_pin.sym} 620 1000 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1000 0 0 {name=MM3p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l213 lab=bottom3}
C {lab_pin.sym} 700 1000 0 0 {name=l214 lab=mid_b3}
C {lab_pin.sym} 740 1030 0 1 {name=l215 lab=vcm}
C {lab_pin.sym} 740 1000 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1000 0 0 {name=MS3n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l217 lab=vin}
C {lab_pin.sym} 980 1000 0 0 {name=l218 lab=smp}
C {lab_pin.sym} 1020 1030 0 1 {name=l219 lab=bottom3}
C {lab_pin.sym} 1020 1000 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1000 0 0 {name=MS3p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 970 0 1 {name=l221 lab=vin}
C {lab_pin.sym} 1100 1000 0 0 {name=l222 lab=smp_b}
C {lab_pin.sym} 1140 1030 0 1 {name=l223 lab=bottom3}
C {lab_pin.sym} 1140 1000 0 1 {name=l224 lab=vdd}
C {capa.sym} 1400 1000 0 0 {name=CWB3 value=5f}
C {lab_pin.sym} 1400 970 0 1 {name=l225 lab=bottom3}
C {lab_pin.sym} 1400 1030 0 1 {name=l226 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1000 0 0 {name=C3_0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 1 {name=l227 lab=top}
C {lab_pin.sym} 1600 1030 0 1 {name=l228 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1000 0 0 {name=C3_1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 970 0 1 {name=l229 lab=top}
C {lab_pin.sym} 1680 1030 0 1 {name=l230 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1000 0 0 {name=C3_2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 970 0 1 {name=l231 lab=top}
C {lab_pin.sym} 1760 1030 0 1 {name=l232 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 1000 0 0 {name=C3_3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 970 0 1 {name=l233 lab=top}
C {lab_pin.sym} 1840 1030 0 1 {name=l234 lab=bottom3}
T {bit 4, 2 units} 0 1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l235 lab=vrefp}
C {lab_pin.sym} -20 1300 0 0 {name=l236 lab=hi_b4}
C {lab_pin.sym} 20 1330 0 1 {name=l237 lab=bottom4}
C {lab_pin.sym} 20 1300 0 1 {name=l238 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MN4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l239 lab=bottom4}
C {lab_pin.sym} 280 1300 0 0 {name=l240 lab=lo4}
C {lab_pin.sym} 320 1330 0 1 {name=l241 lab=vrefn}
C {lab_pin.sym} 320 1300 0 1 {name=l242 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1300 0 0 {name=MM4n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l243 lab=bottom4}
C {lab_pin.sym} 580 1300 0 0 {name=l244 lab=mid4}
C {lab_pin.sym} 620 1330 0 1 {name=l245 lab=vcm}
C {lab_pin.sym} 620 1300 0 1 {name=l246 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1300 0 0 {name=MM4p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1270 0 1 {name=l247 lab=bottom4}
C {lab_pin.sym} 700 1300 0 0 {name=l248 lab=mid_b4}
C {lab_pin.sym} 740 1330 0 1 {name=l249 lab=vcm}
C {lab_pin.sym} 740 1300 0 1 {name=l250 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1300 0 0 {name=MS4n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l251 lab=vin}
C {lab_pin.sym} 980 1300 0 0 {name=l252 lab=smp}
C {lab_pin.sym} 1020 1330 0 1 {name=l253 lab=bottom4}
C {lab_pin.sym} 1020 1300 0 1 {name=l254 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1300 0 0 {name=MS4p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 1270 0 1 {name=l255 lab=vin}
C {lab_pin.sym} 1100 1300 0 0 {name=l256 lab=smp_b}
C {lab_pin.sym} 1140 1330 0 1 {name=l257 lab=bottom4}
C {lab_pin.sym} 1140 1300 0 1 {name=l258 lab=vdd}
C {capa.sym} 1400 1300 0 0 {name=CWB4 value=4f}
C {lab_pin.sym} 1400 1270 0 1 {name=l259 lab=bottom4}
C {lab_pin.sym} 1400 1330 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1300 0 0 {name=C4_0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1270 0 1 {name=l261 lab=top}
C {lab_pin.sym} 1600 1330 0 1 {name=l262 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1300 0 0 {name=C4_1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1270 0 1 {name=l263 lab=top}
C {lab_pin.sym} 1680 1330 0 1 {name=l264 lab=bottom4}
T {bit 5, 1 unit} 0 1520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l265 lab=vrefp}
C {lab_pin.sym} -20 1600 0 0 {name=l266 lab=hi_b5}
C {lab_pin.sym} 20 1630 0 1 {name=l267 lab=bottom5}
C {lab_pin.sym} 20 1600 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=MN5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l269 lab=bottom5}
C {lab_pin.sym} 280 1600 0 0 {name=l270 lab=lo5}
C {lab_pin.sym} 320 1630 0 1 {name=l271 lab=vrefn}
C {lab_pin.sym} 320 1600 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1600 0 0 {name=MM5n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l273 lab=bottom5}
C {lab_pin.sym} 580 1600 0 0 {name=l274 lab=mid5}
C {lab_pin.sym} 620 1630 0 1 {name=l275 lab=vcm}
C {lab_pin.sym} 620 1600 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1600 0 0 {name=MM5p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1570 0 1 {name=l277 lab=bottom5}
C {lab_pin.sym} 700 1600 0 0 {name=l278 lab=mid_b5}
C {lab_pin.sym} 740 1630 0 1 {name=l279 lab=vcm}
C {lab_pin.sym} 740 1600 0 1 {name=l280 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1600 0 0 {name=MS5n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l281 lab=vin}
C {lab_pin.sym} 980 1600 0 0 {name=l282 lab=smp}
C {lab_pin.sym} 1020 1630 0 1 {name=l283 lab=bottom5}
C {lab_pin.sym} 1020 1600 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1600 0 0 {name=MS5p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 1570 0 1 {name=l285 lab=vin}
C {lab_pin.sym} 1100 1600 0 0 {name=l286 lab=smp_b}
C {lab_pin.sym} 1140 1630 0 1 {name=l287 lab=bottom5}
C {lab_pin.sym} 1140 1600 0 1 {name=l288 lab=vdd}
C {capa.sym} 1400 1600 0 0 {name=CWB5 value=3f}
C {lab_pin.sym} 1400 1570 0 1 {name=l289 lab=bottom5}
C {lab_pin.sym} 1400 1630 0 1 {name=l290 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1600 0 0 {name=C5_0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 1 {name=l291 lab=top}
C {lab_pin.sym} 1600 1630 0 1 {name=l292 lab=bottom5}
T {14 fixed units, on the input while smp is high and on vcm otherwise} 0 1820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1900 0 0 {name=MFn W=1 L=0.15 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1870 0 1 {name=l293 lab=fixed}
C {lab_pin.sym} 580 1900 0 0 {name=l294 lab=smp_b}
C {lab_pin.sym} 620 1930 0 1 {name=l295 lab=vcm}
C {lab_pin.sym} 620 1900 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1900 0 0 {name=MFp W=2 L=0.35 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1870 0 1 {name=l297 lab=fixed}
C {lab_pin.sym} 700 1900 0 0 {name=l298 lab=smp}
C {lab_pin.sym} 740 1930 0 1 {name=l299 lab=vcm}
C {lab_pin.sym} 740 1900 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1900 0 0 {name=MSFn W=1 L=0.15 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 1 {name=l301 lab=vin}
C {lab_pin.sym} 980 1900 0 0 {name=l302 lab=smp}
C {lab_pin.sym} 1020 1930 0 1 {name=l303 lab=fixed}
C {lab_pin.sym} 1020 1900 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1900 0 0 {name=MSFp W=2 L=0.35 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 1870 0 1 {name=l305 lab=vin}
C {lab_pin.sym} 1100 1900 0 0 {name=l306 lab=smp_b}
C {lab_pin.sym} 1140 1930 0 1 {name=l307 lab=fixed}
C {lab_pin.sym} 1140 1900 0 1 {name=l308 lab=vdd}
C {capa.sym} 1400 1900 0 0 {name=CWF value=9f}
C {lab_pin.sym} 1400 1870 0 1 {name=l309 lab=fixed}
C {lab_pin.sym} 1400 1930 0 1 {name=l310 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1900 0 0 {name=CF_0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1870 0 1 {name=l311 lab=top}
C {lab_pin.sym} 1600 1930 0 1 {name=l312 lab=fixed}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1900 0 0 {name=CF_1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1870 0 1 {name=l313 lab=top}
C {lab_pin.sym} 1680 1930 0 1 {name=l314 lab=fixed}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1900 0 0 {name=CF_2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 1870 0 1 {name=l315 lab=top}
C {lab_pin.sym} 1760 1930 0 1 {name=l316 lab=fixed}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 1900 0 0 {name=CF_3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 1870 0 1 {name=l317 lab=top}
C {lab_pin.sym} 1840 1930 0 1 {name=l318 lab=fixed}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 1900 0 0 {name=CF_4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 1870 0 1 {name=l319 lab=top}
C {lab_pin.sym} 1920 1930 0 1 {name=l320 lab=fixed}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1900 0 0 {name=CF_5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1870 0 1 {name=l321 lab=top}
C {lab_pin.sym} 2000 1930 0 1 {name=l322 lab=fixed}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1900 0 0 {name=CF_6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 1870 0 1 {name=l323 lab=top}
C {lab_pin.sym} 2080 1930 0 1 {name=l324 lab=fixed}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 1900 0 0 {name=CF_7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 1870 0 1 {name=l325 lab=top}
C {lab_pin.sym} 2160 1930 0 1 {name=l326 lab=fixed}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 1900 0 0 {name=CF_8 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 1870 0 1 {name=l327 lab=top}
C {lab_pin.sym} 2240 1930 0 1 {name=l328 lab=fixed}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 1900 0 0 {name=CF_9 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 1870 0 1 {name=l329 lab=top}
C {lab_pin.sym} 2320 1930 0 1 {name=l330 lab=fixed}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1900 0 0 {name=CF_10 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1870 0 1 {name=l331 lab=top}
C {lab_pin.sym} 2400 1930 0 1 {name=l332 lab=fixed}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 1900 0 0 {name=CF_11 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2480 1870 0 1 {name=l333 lab=top}
C {lab_pin.sym} 2480 1930 0 1 {name=l334 lab=fixed}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 1900 0 0 {name=CF_12 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2560 1870 0 1 {name=l335 lab=top}
C {lab_pin.sym} 2560 1930 0 1 {name=l336 lab=fixed}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 1900 0 0 {name=CF_13 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2640 1870 0 1 {name=l337 lab=top}
C {lab_pin.sym} 2640 1930 0 1 {name=l338 lab=fixed}
T {wire and met3 plate load estimates, about 0.4 fF a unit plus 3 fF of route on each bottom plate} 1400 -400 0 0 0.3 0.3 {}
T {plate fringe estimates, 1.45 fF a unit from the top plate to each bottom plate as extracted in the drawn residue array} 1500 -460 0 0 0.3 0.3 {}
C {capa.sym} 1500 0 0 0 {name=CPF0 value=46.4f}
C {lab_pin.sym} 1500 -30 0 1 {name=l339 lab=top}
C {lab_pin.sym} 1500 30 0 1 {name=l340 lab=bottom0}
C {capa.sym} 1500 400 0 0 {name=CPF1 value=23.2f}
C {lab_pin.sym} 1500 370 0 1 {name=l341 lab=top}
C {lab_pin.sym} 1500 430 0 1 {name=l342 lab=bottom1}
C {capa.sym} 1500 700 0 0 {name=CPF2 value=11.6f}
C {lab_pin.sym} 1500 670 0 1 {name=l343 lab=top}
C {lab_pin.sym} 1500 730 0 1 {name=l344 lab=bottom2}
C {capa.sym} 1500 1000 0 0 {name=CPF3 value=5.8f}
C {lab_pin.sym} 1500 970 0 1 {name=l345 lab=top}
C {lab_pin.sym} 1500 1030 0 1 {name=l346 lab=bottom3}
C {capa.sym} 1500 1300 0 0 {name=CPF4 value=2.9f}
C {lab_pin.sym} 1500 1270 0 1 {name=l347 lab=top}
C {lab_pin.sym} 1500 1330 0 1 {name=l348 lab=bottom4}
C {capa.sym} 1500 1600 0 0 {name=CPF5 value=1.45f}
C {lab_pin.sym} 1500 1570 0 1 {name=l349 lab=top}
C {lab_pin.sym} 1500 1630 0 1 {name=l350 lab=bottom5}
C {capa.sym} 1500 1900 0 0 {name=CPFF value=20.3f}
C {lab_pin.sym} 1500 1870 0 1 {name=l351 lab=top}
C {lab_pin.sym} 1500 1930 0 1 {name=l352 lab=fixed}
