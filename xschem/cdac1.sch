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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MTn W=1 L=0.15 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=top}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=tsmp}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vcm}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vss}
T {eight unit tgates, because the sampling current of all 128 units passes here} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -300 0 0 {name=MTp W=2 L=0.35 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 -330 0 1 {name=l5 lab=top}
C {lab_pin.sym} 100 -300 0 0 {name=l6 lab=tsmp_b}
C {lab_pin.sym} 140 -270 0 1 {name=l7 lab=vcm}
C {lab_pin.sym} 140 -300 0 1 {name=l8 lab=vdd}
T {wire load estimate, met4 top plate over 128 units and the route to the comparator} 400 -400 0 0 0.3 0.3 {}
C {capa.sym} 400 -300 0 0 {name=CWT value=10f}
C {lab_pin.sym} 400 -330 0 1 {name=l9 lab=top}
C {lab_pin.sym} 400 -270 0 1 {name=l10 lab=vss}
T {bit 0, 52 units} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 W=1 L=0.15 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=vrefp}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=hi_b0}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=bottom0}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=vdd}
T {one W 1 pmos per 10 units, so a bit settles to 0.1 LSB in about 16 ns at ss} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN0 W=0.5 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l15 lab=bottom0}
C {lab_pin.sym} 280 0 0 0 {name=l16 lab=lo0}
C {lab_pin.sym} 320 30 0 1 {name=l17 lab=vrefn}
C {lab_pin.sym} 320 0 0 1 {name=l18 lab=vss}
T {one W 0.5 nmos per 25 units, the nmos has far more drive at 0.5 V} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MM0n W=1 L=0.15 nf=1 mult=6 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l19 lab=bottom0}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=mid0}
C {lab_pin.sym} 620 30 0 1 {name=l21 lab=vcm}
C {lab_pin.sym} 620 0 0 1 {name=l22 lab=vss}
T {one unit tgate per 10 units, 9 kohm each at vcm at ss} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MM0p W=2 L=0.35 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l23 lab=bottom0}
C {lab_pin.sym} 700 0 0 0 {name=l24 lab=mid_b0}
C {lab_pin.sym} 740 30 0 1 {name=l25 lab=vcm}
C {lab_pin.sym} 740 0 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MS0n W=1 L=0.15 nf=1 mult=7 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l27 lab=vin}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=smp}
C {lab_pin.sym} 1020 30 0 1 {name=l29 lab=bottom0}
C {lab_pin.sym} 1020 0 0 1 {name=l30 lab=vss}
T {one unit tgate per 8 units, about 500 ohm in all at ss beside the 500 ohm source} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=MS0p W=2 L=0.35 nf=1 mult=7 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l31 lab=vin}
C {lab_pin.sym} 1100 0 0 0 {name=l32 lab=smp_b}
C {lab_pin.sym} 1140 30 0 1 {name=l33 lab=bottom0}
C {lab_pin.sym} 1140 0 0 1 {name=l34 lab=vdd}
C {capa.sym} 1400 0 0 0 {name=CWB0 value=24f}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C0_32 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l101 lab=top}
C {lab_pin.sym} 1600 230 0 1 {name=l102 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 200 0 0 {name=C0_33 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 170 0 1 {name=l103 lab=top}
C {lab_pin.sym} 1680 230 0 1 {name=l104 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 200 0 0 {name=C0_34 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 170 0 1 {name=l105 lab=top}
C {lab_pin.sym} 1760 230 0 1 {name=l106 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 200 0 0 {name=C0_35 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 170 0 1 {name=l107 lab=top}
C {lab_pin.sym} 1840 230 0 1 {name=l108 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 200 0 0 {name=C0_36 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l109 lab=top}
C {lab_pin.sym} 1920 230 0 1 {name=l110 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=C0_37 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l111 lab=top}
C {lab_pin.sym} 2000 230 0 1 {name=l112 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 200 0 0 {name=C0_38 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 170 0 1 {name=l113 lab=top}
C {lab_pin.sym} 2080 230 0 1 {name=l114 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 200 0 0 {name=C0_39 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 170 0 1 {name=l115 lab=top}
C {lab_pin.sym} 2160 230 0 1 {name=l116 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 200 0 0 {name=C0_40 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 170 0 1 {name=l117 lab=top}
C {lab_pin.sym} 2240 230 0 1 {name=l118 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 200 0 0 {name=C0_41 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l119 lab=top}
C {lab_pin.sym} 2320 230 0 1 {name=l120 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=C0_42 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 170 0 1 {name=l121 lab=top}
C {lab_pin.sym} 2400 230 0 1 {name=l122 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 200 0 0 {name=C0_43 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2480 170 0 1 {name=l123 lab=top}
C {lab_pin.sym} 2480 230 0 1 {name=l124 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 200 0 0 {name=C0_44 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2560 170 0 1 {name=l125 lab=top}
C {lab_pin.sym} 2560 230 0 1 {name=l126 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 200 0 0 {name=C0_45 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2640 170 0 1 {name=l127 lab=top}
C {lab_pin.sym} 2640 230 0 1 {name=l128 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 200 0 0 {name=C0_46 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l129 lab=top}
C {lab_pin.sym} 2720 230 0 1 {name=l130 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 200 0 0 {name=C0_47 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 170 0 1 {name=l131 lab=top}
C {lab_pin.sym} 2800 230 0 1 {name=l132 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=C0_48 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l133 lab=top}
C {lab_pin.sym} 1600 330 0 1 {name=l134 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 300 0 0 {name=C0_49 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 270 0 1 {name=l135 lab=top}
C {lab_pin.sym} 1680 330 0 1 {name=l136 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 300 0 0 {name=C0_50 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 270 0 1 {name=l137 lab=top}
C {lab_pin.sym} 1760 330 0 1 {name=l138 lab=bottom0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 300 0 0 {name=C0_51 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 270 0 1 {name=l139 lab=top}
C {lab_pin.sym} 1840 330 0 1 {name=l140 lab=bottom0}
T {bit 1, 32 units} 0 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l141 lab=vrefp}
C {lab_pin.sym} -20 600 0 0 {name=l142 lab=hi_b1}
C {lab_pin.sym} 20 630 0 1 {name=l143 lab=bottom1}
C {lab_pin.sym} 20 600 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l145 lab=bottom1}
C {lab_pin.sym} 280 600 0 0 {name=l146 lab=lo1}
C {lab_pin.sym} 320 630 0 1 {name=l147 lab=vrefn}
C {lab_pin.sym} 320 600 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MM1n W=1 L=0.15 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l149 lab=bottom1}
C {lab_pin.sym} 580 600 0 0 {name=l150 lab=mid1}
C {lab_pin.sym} 620 630 0 1 {name=l151 lab=vcm}
C {lab_pin.sym} 620 600 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 600 0 0 {name=MM1p W=2 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l153 lab=bottom1}
C {lab_pin.sym} 700 600 0 0 {name=l154 lab=mid_b1}
C {lab_pin.sym} 740 630 0 1 {name=l155 lab=vcm}
C {lab_pin.sym} 740 600 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=MS1n W=1 L=0.15 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l157 lab=vin}
C {lab_pin.sym} 980 600 0 0 {name=l158 lab=smp}
C {lab_pin.sym} 1020 630 0 1 {name=l159 lab=bottom1}
C {lab_pin.sym} 1020 600 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 600 0 0 {name=MS1p W=2 L=0.35 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 570 0 1 {name=l161 lab=vin}
C {lab_pin.sym} 1100 600 0 0 {name=l162 lab=smp_b}
C {lab_pin.sym} 1140 630 0 1 {name=l163 lab=bottom1}
C {lab_pin.sym} 1140 600 0 1 {name=l164 lab=vdd}
C {capa.sym} 1400 600 0 0 {name=CWB1 value=16f}
C {lab_pin.sym} 1400 570 0 1 {name=l165 lab=bottom1}
C {lab_pin.sym} 1400 630 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C1_0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l167 lab=top}
C {lab_pin.sym} 1600 630 0 1 {name=l168 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 600 0 0 {name=C1_1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 570 0 1 {name=l169 lab=top}
C {lab_pin.sym} 1680 630 0 1 {name=l170 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 600 0 0 {name=C1_2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 570 0 1 {name=l171 lab=top}
C {lab_pin.sym} 1760 630 0 1 {name=l172 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 600 0 0 {name=C1_3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 570 0 1 {name=l173 lab=top}
C {lab_pin.sym} 1840 630 0 1 {name=l174 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 600 0 0 {name=C1_4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=l175 lab=top}
C {lab_pin.sym} 1920 630 0 1 {name=l176 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=C1_5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l177 lab=top}
C {lab_pin.sym} 2000 630 0 1 {name=l178 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 600 0 0 {name=C1_6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 570 0 1 {name=l179 lab=top}
C {lab_pin.sym} 2080 630 0 1 {name=l180 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 600 0 0 {name=C1_7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 570 0 1 {name=l181 lab=top}
C {lab_pin.sym} 2160 630 0 1 {name=l182 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 600 0 0 {name=C1_8 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 570 0 1 {name=l183 lab=top}
C {lab_pin.sym} 2240 630 0 1 {name=l184 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 600 0 0 {name=C1_9 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l185 lab=top}
C {lab_pin.sym} 2320 630 0 1 {name=l186 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=C1_10 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l187 lab=top}
C {lab_pin.sym} 2400 630 0 1 {name=l188 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 600 0 0 {name=C1_11 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2480 570 0 1 {name=l189 lab=top}
C {lab_pin.sym} 2480 630 0 1 {name=l190 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 600 0 0 {name=C1_12 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2560 570 0 1 {name=l191 lab=top}
C {lab_pin.sym} 2560 630 0 1 {name=l192 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 600 0 0 {name=C1_13 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2640 570 0 1 {name=l193 lab=top}
C {lab_pin.sym} 2640 630 0 1 {name=l194 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 600 0 0 {name=C1_14 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2720 570 0 1 {name=l195 lab=top}
C {lab_pin.sym} 2720 630 0 1 {name=l196 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 600 0 0 {name=C1_15 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 1 {name=l197 lab=top}
C {lab_pin.sym} 2800 630 0 1 {name=l198 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 700 0 0 {name=C1_16 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 670 0 1 {name=l199 lab=top}
C {lab_pin.sym} 1600 730 0 1 {name=l200 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 700 0 0 {name=C1_17 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 670 0 1 {name=l201 lab=top}
C {lab_pin.sym} 1680 730 0 1 {name=l202 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 700 0 0 {name=C1_18 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 670 0 1 {name=l203 lab=top}
C {lab_pin.sym} 1760 730 0 1 {name=l204 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 700 0 0 {name=C1_19 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 670 0 1 {name=l205 lab=top}
C {lab_pin.sym} 1840 730 0 1 {name=l206 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 700 0 0 {name=C1_20 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 670 0 1 {name=l207 lab=top}
C {lab_pin.sym} 1920 730 0 1 {name=l208 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 700 0 0 {name=C1_21 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 670 0 1 {name=l209 lab=top}
C {lab_pin.sym} 2000 730 0 1 {name=l210 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 700 0 0 {name=C1_22 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 670 0 1 {name=l211 lab=top}
C {lab_pin.sym} 2080 730 0 1 {name=l212 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 700 0 0 {name=C1_23 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 670 0 1 {name=l213 lab=top}
C {lab_pin.sym} 2160 730 0 1 {name=l214 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 700 0 0 {name=C1_24 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 670 0 1 {name=l215 lab=top}
C {lab_pin.sym} 2240 730 0 1 {name=l216 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 700 0 0 {name=C1_25 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 670 0 1 {name=l217 lab=top}
C {lab_pin.sym} 2320 730 0 1 {name=l218 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 700 0 0 {name=C1_26 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 670 0 1 {name=l219 lab=top}
C {lab_pin.sym} 2400 730 0 1 {name=l220 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 700 0 0 {name=C1_27 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2480 670 0 1 {name=l221 lab=top}
C {lab_pin.sym} 2480 730 0 1 {name=l222 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 700 0 0 {name=C1_28 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2560 670 0 1 {name=l223 lab=top}
C {lab_pin.sym} 2560 730 0 1 {name=l224 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 700 0 0 {name=C1_29 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2640 670 0 1 {name=l225 lab=top}
C {lab_pin.sym} 2640 730 0 1 {name=l226 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 700 0 0 {name=C1_30 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2720 670 0 1 {name=l227 lab=top}
C {lab_pin.sym} 2720 730 0 1 {name=l228 lab=bottom1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 700 0 0 {name=C1_31 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 670 0 1 {name=l229 lab=top}
C {lab_pin.sym} 2800 730 0 1 {name=l230 lab=bottom1}
T {bit 2, 20 units} 0 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l231 lab=vrefp}
C {lab_pin.sym} -20 1000 0 0 {name=l232 lab=hi_b2}
C {lab_pin.sym} 20 1030 0 1 {name=l233 lab=bottom2}
C {lab_pin.sym} 20 1000 0 1 {name=l234 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l235 lab=bottom2}
C {lab_pin.sym} 280 1000 0 0 {name=l236 lab=lo2}
C {lab_pin.sym} 320 1030 0 1 {name=l237 lab=vrefn}
C {lab_pin.sym} 320 1000 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MM2n W=1 L=0.15 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l239 lab=bottom2}
C {lab_pin.sym} 580 1000 0 0 {name=l240 lab=mid2}
C {lab_pin.sym} 620 1030 0 1 {name=l241 lab=vcm}
C {lab_pin.sym} 620 1000 0 1 {name=l242 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1000 0 0 {name=MM2p W=2 L=0.35 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l243 lab=bottom2}
C {lab_pin.sym} 700 1000 0 0 {name=l244 lab=mid_b2}
C {lab_pin.sym} 740 1030 0 1 {name=l245 lab=vcm}
C {lab_pin.sym} 740 1000 0 1 {name=l246 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1000 0 0 {name=MS2n W=1 L=0.15 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l247 lab=vin}
C {lab_pin.sym} 980 1000 0 0 {name=l248 lab=smp}
C {lab_pin.sym} 1020 1030 0 1 {name=l249 lab=bottom2}
C {lab_pin.sym} 1020 1000 0 1 {name=l250 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1000 0 0 {name=MS2p W=2 L=0.35 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 970 0 1 {name=l251 lab=vin}
C {lab_pin.sym} 1100 1000 0 0 {name=l252 lab=smp_b}
C {lab_pin.sym} 1140 1030 0 1 {name=l253 lab=bottom2}
C {lab_pin.sym} 1140 1000 0 1 {name=l254 lab=vdd}
C {capa.sym} 1400 1000 0 0 {name=CWB2 value=11f}
C {lab_pin.sym} 1400 970 0 1 {name=l255 lab=bottom2}
C {lab_pin.sym} 1400 1030 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1000 0 0 {name=C2_0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 1 {name=l257 lab=top}
C {lab_pin.sym} 1600 1030 0 1 {name=l258 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1000 0 0 {name=C2_1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 970 0 1 {name=l259 lab=top}
C {lab_pin.sym} 1680 1030 0 1 {name=l260 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1000 0 0 {name=C2_2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 970 0 1 {name=l261 lab=top}
C {lab_pin.sym} 1760 1030 0 1 {name=l262 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 1000 0 0 {name=C2_3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 970 0 1 {name=l263 lab=top}
C {lab_pin.sym} 1840 1030 0 1 {name=l264 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 1000 0 0 {name=C2_4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 970 0 1 {name=l265 lab=top}
C {lab_pin.sym} 1920 1030 0 1 {name=l266 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1000 0 0 {name=C2_5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 970 0 1 {name=l267 lab=top}
C {lab_pin.sym} 2000 1030 0 1 {name=l268 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1000 0 0 {name=C2_6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 970 0 1 {name=l269 lab=top}
C {lab_pin.sym} 2080 1030 0 1 {name=l270 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 1000 0 0 {name=C2_7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 970 0 1 {name=l271 lab=top}
C {lab_pin.sym} 2160 1030 0 1 {name=l272 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 1000 0 0 {name=C2_8 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 970 0 1 {name=l273 lab=top}
C {lab_pin.sym} 2240 1030 0 1 {name=l274 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 1000 0 0 {name=C2_9 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 970 0 1 {name=l275 lab=top}
C {lab_pin.sym} 2320 1030 0 1 {name=l276 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1000 0 0 {name=C2_10 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 970 0 1 {name=l277 lab=top}
C {lab_pin.sym} 2400 1030 0 1 {name=l278 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 1000 0 0 {name=C2_11 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2480 970 0 1 {name=l279 lab=top}
C {lab_pin.sym} 2480 1030 0 1 {name=l280 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 1000 0 0 {name=C2_12 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2560 970 0 1 {name=l281 lab=top}
C {lab_pin.sym} 2560 1030 0 1 {name=l282 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 1000 0 0 {name=C2_13 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2640 970 0 1 {name=l283 lab=top}
C {lab_pin.sym} 2640 1030 0 1 {name=l284 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 1000 0 0 {name=C2_14 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2720 970 0 1 {name=l285 lab=top}
C {lab_pin.sym} 2720 1030 0 1 {name=l286 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1000 0 0 {name=C2_15 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 970 0 1 {name=l287 lab=top}
C {lab_pin.sym} 2800 1030 0 1 {name=l288 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1100 0 0 {name=C2_16 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 1 {name=l289 lab=top}
C {lab_pin.sym} 1600 1130 0 1 {name=l290 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1100 0 0 {name=C2_17 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1070 0 1 {name=l291 lab=top}
C {lab_pin.sym} 1680 1130 0 1 {name=l292 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1100 0 0 {name=C2_18 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 1070 0 1 {name=l293 lab=top}
C {lab_pin.sym} 1760 1130 0 1 {name=l294 lab=bottom2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 1100 0 0 {name=C2_19 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 1070 0 1 {name=l295 lab=top}
C {lab_pin.sym} 1840 1130 0 1 {name=l296 lab=bottom2}
T {bit 3, 12 units} 0 1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l297 lab=vrefp}
C {lab_pin.sym} -20 1400 0 0 {name=l298 lab=hi_b3}
C {lab_pin.sym} 20 1430 0 1 {name=l299 lab=bottom3}
C {lab_pin.sym} 20 1400 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MN3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l301 lab=bottom3}
C {lab_pin.sym} 280 1400 0 0 {name=l302 lab=lo3}
C {lab_pin.sym} 320 1430 0 1 {name=l303 lab=vrefn}
C {lab_pin.sym} 320 1400 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1400 0 0 {name=MM3n W=1 L=0.15 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l305 lab=bottom3}
C {lab_pin.sym} 580 1400 0 0 {name=l306 lab=mid3}
C {lab_pin.sym} 620 1430 0 1 {name=l307 lab=vcm}
C {lab_pin.sym} 620 1400 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1400 0 0 {name=MM3p W=2 L=0.35 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1370 0 1 {name=l309 lab=bottom3}
C {lab_pin.sym} 700 1400 0 0 {name=l310 lab=mid_b3}
C {lab_pin.sym} 740 1430 0 1 {name=l311 lab=vcm}
C {lab_pin.sym} 740 1400 0 1 {name=l312 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1400 0 0 {name=MS3n W=1 L=0.15 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l313 lab=vin}
C {lab_pin.sym} 980 1400 0 0 {name=l314 lab=smp}
C {lab_pin.sym} 1020 1430 0 1 {name=l315 lab=bottom3}
C {lab_pin.sym} 1020 1400 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1400 0 0 {name=MS3p W=2 L=0.35 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 1370 0 1 {name=l317 lab=vin}
C {lab_pin.sym} 1100 1400 0 0 {name=l318 lab=smp_b}
C {lab_pin.sym} 1140 1430 0 1 {name=l319 lab=bottom3}
C {lab_pin.sym} 1140 1400 0 1 {name=l320 lab=vdd}
C {capa.sym} 1400 1400 0 0 {name=CWB3 value=8f}
C {lab_pin.sym} 1400 1370 0 1 {name=l321 lab=bottom3}
C {lab_pin.sym} 1400 1430 0 1 {name=l322 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1400 0 0 {name=C3_0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1370 0 1 {name=l323 lab=top}
C {lab_pin.sym} 1600 1430 0 1 {name=l324 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1400 0 0 {name=C3_1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1370 0 1 {name=l325 lab=top}
C {lab_pin.sym} 1680 1430 0 1 {name=l326 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1400 0 0 {name=C3_2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 1370 0 1 {name=l327 lab=top}
C {lab_pin.sym} 1760 1430 0 1 {name=l328 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 1400 0 0 {name=C3_3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 1 {name=l329 lab=top}
C {lab_pin.sym} 1840 1430 0 1 {name=l330 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 1400 0 0 {name=C3_4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 1370 0 1 {name=l331 lab=top}
C {lab_pin.sym} 1920 1430 0 1 {name=l332 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1400 0 0 {name=C3_5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1370 0 1 {name=l333 lab=top}
C {lab_pin.sym} 2000 1430 0 1 {name=l334 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1400 0 0 {name=C3_6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 1370 0 1 {name=l335 lab=top}
C {lab_pin.sym} 2080 1430 0 1 {name=l336 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 1400 0 0 {name=C3_7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 1370 0 1 {name=l337 lab=top}
C {lab_pin.sym} 2160 1430 0 1 {name=l338 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 1400 0 0 {name=C3_8 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 1370 0 1 {name=l339 lab=top}
C {lab_pin.sym} 2240 1430 0 1 {name=l340 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 1400 0 0 {name=C3_9 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 1 {name=l341 lab=top}
C {lab_pin.sym} 2320 1430 0 1 {name=l342 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1400 0 0 {name=C3_10 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1370 0 1 {name=l343 lab=top}
C {lab_pin.sym} 2400 1430 0 1 {name=l344 lab=bottom3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 1400 0 0 {name=C3_11 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2480 1370 0 1 {name=l345 lab=top}
C {lab_pin.sym} 2480 1430 0 1 {name=l346 lab=bottom3}
T {bit 4, 8 units} 0 1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l347 lab=vrefp}
C {lab_pin.sym} -20 1700 0 0 {name=l348 lab=hi_b4}
C {lab_pin.sym} 20 1730 0 1 {name=l349 lab=bottom4}
C {lab_pin.sym} 20 1700 0 1 {name=l350 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1700 0 0 {name=MN4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1670 0 1 {name=l351 lab=bottom4}
C {lab_pin.sym} 280 1700 0 0 {name=l352 lab=lo4}
C {lab_pin.sym} 320 1730 0 1 {name=l353 lab=vrefn}
C {lab_pin.sym} 320 1700 0 1 {name=l354 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1700 0 0 {name=MM4n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1670 0 1 {name=l355 lab=bottom4}
C {lab_pin.sym} 580 1700 0 0 {name=l356 lab=mid4}
C {lab_pin.sym} 620 1730 0 1 {name=l357 lab=vcm}
C {lab_pin.sym} 620 1700 0 1 {name=l358 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1700 0 0 {name=MM4p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1670 0 1 {name=l359 lab=bottom4}
C {lab_pin.sym} 700 1700 0 0 {name=l360 lab=mid_b4}
C {lab_pin.sym} 740 1730 0 1 {name=l361 lab=vcm}
C {lab_pin.sym} 740 1700 0 1 {name=l362 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1700 0 0 {name=MS4n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 1 {name=l363 lab=vin}
C {lab_pin.sym} 980 1700 0 0 {name=l364 lab=smp}
C {lab_pin.sym} 1020 1730 0 1 {name=l365 lab=bottom4}
C {lab_pin.sym} 1020 1700 0 1 {name=l366 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1700 0 0 {name=MS4p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 1670 0 1 {name=l367 lab=vin}
C {lab_pin.sym} 1100 1700 0 0 {name=l368 lab=smp_b}
C {lab_pin.sym} 1140 1730 0 1 {name=l369 lab=bottom4}
C {lab_pin.sym} 1140 1700 0 1 {name=l370 lab=vdd}
C {capa.sym} 1400 1700 0 0 {name=CWB4 value=6f}
C {lab_pin.sym} 1400 1670 0 1 {name=l371 lab=bottom4}
C {lab_pin.sym} 1400 1730 0 1 {name=l372 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1700 0 0 {name=C4_0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1670 0 1 {name=l373 lab=top}
C {lab_pin.sym} 1600 1730 0 1 {name=l374 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1700 0 0 {name=C4_1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1670 0 1 {name=l375 lab=top}
C {lab_pin.sym} 1680 1730 0 1 {name=l376 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1700 0 0 {name=C4_2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 1670 0 1 {name=l377 lab=top}
C {lab_pin.sym} 1760 1730 0 1 {name=l378 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 1700 0 0 {name=C4_3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 1670 0 1 {name=l379 lab=top}
C {lab_pin.sym} 1840 1730 0 1 {name=l380 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 1700 0 0 {name=C4_4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 1670 0 1 {name=l381 lab=top}
C {lab_pin.sym} 1920 1730 0 1 {name=l382 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1700 0 0 {name=C4_5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1670 0 1 {name=l383 lab=top}
C {lab_pin.sym} 2000 1730 0 1 {name=l384 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1700 0 0 {name=C4_6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 1670 0 1 {name=l385 lab=top}
C {lab_pin.sym} 2080 1730 0 1 {name=l386 lab=bottom4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 1700 0 0 {name=C4_7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 1670 0 1 {name=l387 lab=top}
C {lab_pin.sym} 2160 1730 0 1 {name=l388 lab=bottom4}
T {bit 5, 4 units} 0 1920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l389 lab=vrefp}
C {lab_pin.sym} -20 2000 0 0 {name=l390 lab=hi_b5}
C {lab_pin.sym} 20 2030 0 1 {name=l391 lab=bottom5}
C {lab_pin.sym} 20 2000 0 1 {name=l392 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MN5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l393 lab=bottom5}
C {lab_pin.sym} 280 2000 0 0 {name=l394 lab=lo5}
C {lab_pin.sym} 320 2030 0 1 {name=l395 lab=vrefn}
C {lab_pin.sym} 320 2000 0 1 {name=l396 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2000 0 0 {name=MM5n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l397 lab=bottom5}
C {lab_pin.sym} 580 2000 0 0 {name=l398 lab=mid5}
C {lab_pin.sym} 620 2030 0 1 {name=l399 lab=vcm}
C {lab_pin.sym} 620 2000 0 1 {name=l400 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2000 0 0 {name=MM5p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1970 0 1 {name=l401 lab=bottom5}
C {lab_pin.sym} 700 2000 0 0 {name=l402 lab=mid_b5}
C {lab_pin.sym} 740 2030 0 1 {name=l403 lab=vcm}
C {lab_pin.sym} 740 2000 0 1 {name=l404 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2000 0 0 {name=MS5n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 1 {name=l405 lab=vin}
C {lab_pin.sym} 980 2000 0 0 {name=l406 lab=smp}
C {lab_pin.sym} 1020 2030 0 1 {name=l407 lab=bottom5}
C {lab_pin.sym} 1020 2000 0 1 {name=l408 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 2000 0 0 {name=MS5p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 1970 0 1 {name=l409 lab=vin}
C {lab_pin.sym} 1100 2000 0 0 {name=l410 lab=smp_b}
C {lab_pin.sym} 1140 2030 0 1 {name=l411 lab=bottom5}
C {lab_pin.sym} 1140 2000 0 1 {name=l412 lab=vdd}
C {capa.sym} 1400 2000 0 0 {name=CWB5 value=5f}
C {lab_pin.sym} 1400 1970 0 1 {name=l413 lab=bottom5}
C {lab_pin.sym} 1400 2030 0 1 {name=l414 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2000 0 0 {name=C5_0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1970 0 1 {name=l415 lab=top}
C {lab_pin.sym} 1600 2030 0 1 {name=l416 lab=bottom5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 2000 0 0 {name=C5_1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1970 0 1 {name=l417 lab=top}
C {lab_pin.sym} 1680 2030 0 1 {name=l418 lab=bottom5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 2000 0 0 {name=C5_2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 1970 0 1 {name=l419 lab=top}
C {lab_pin.sym} 1760 2030 0 1 {name=l420 lab=bottom5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 2000 0 0 {name=C5_3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 1970 0 1 {name=l421 lab=top}
C {lab_pin.sym} 1840 2030 0 1 {name=l422 lab=bottom5}
T {wire and met3 plate load estimates, about 0.4 fF a unit plus 3 fF of route on each bottom plate} 1400 -400 0 0 0.3 0.3 {}
T {plate fringe estimates, 1.45 fF a unit from the top plate to each bottom plate as extracted in the drawn residue array} 1500 -460 0 0 0.3 0.3 {}
C {capa.sym} 1500 0 0 0 {name=CPF0 value=75.4f}
C {lab_pin.sym} 1500 -30 0 1 {name=l423 lab=top}
C {lab_pin.sym} 1500 30 0 1 {name=l424 lab=bottom0}
C {capa.sym} 1500 600 0 0 {name=CPF1 value=46.4f}
C {lab_pin.sym} 1500 570 0 1 {name=l425 lab=top}
C {lab_pin.sym} 1500 630 0 1 {name=l426 lab=bottom1}
C {capa.sym} 1500 1000 0 0 {name=CPF2 value=29f}
C {lab_pin.sym} 1500 970 0 1 {name=l427 lab=top}
C {lab_pin.sym} 1500 1030 0 1 {name=l428 lab=bottom2}
C {capa.sym} 1500 1400 0 0 {name=CPF3 value=17.4f}
C {lab_pin.sym} 1500 1370 0 1 {name=l429 lab=top}
C {lab_pin.sym} 1500 1430 0 1 {name=l430 lab=bottom3}
C {capa.sym} 1500 1700 0 0 {name=CPF4 value=11.6f}
C {lab_pin.sym} 1500 1670 0 1 {name=l431 lab=top}
C {lab_pin.sym} 1500 1730 0 1 {name=l432 lab=bottom4}
C {capa.sym} 1500 2000 0 0 {name=CPF5 value=5.8f}
C {lab_pin.sym} 1500 1970 0 1 {name=l433 lab=top}
C {lab_pin.sym} 1500 2030 0 1 {name=l434 lab=bottom5}
