v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -160 -170 0 0 {name=p2 lab=inn}
C {ipin.sym} -160 -140 0 0 {name=p3 lab=clk}
C {opin.sym} -160 -110 0 0 {name=p4 lab=outp}
C {opin.sym} -160 -80 0 0 {name=p5 lab=outn}
C {iopin.sym} -160 -50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -160 -20 0 0 {name=p7 lab=vss}
T {input pair and tail} 0 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=dp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W 8 L 1 for about 2 mV sigma offset, with 15 fF on each input in reset beside the 2.5 pF top plate} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=dn}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M3 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 120 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l12 lab=vss}
T {as wide as one input device, deciding 1 mV in 1 ns at ss} 140 140 0 0 0.2 0.2 {}
T {cross-coupled latch} 400 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=xp}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=xn}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=dp}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
T {latch at a quarter of the input width} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=xn}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=xp}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=dn}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l22 lab=xn}
C {lab_pin.sym} 420 -170 0 1 {name=l23 lab=xp}
C {lab_pin.sym} 420 -200 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=xp}
C {lab_pin.sym} 620 -170 0 1 {name=l27 lab=xn}
C {lab_pin.sym} 620 -200 0 1 {name=l28 lab=vdd}
T {precharge while clk is low} 800 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 820 -170 0 1 {name=l31 lab=xp}
C {lab_pin.sym} 820 -200 0 1 {name=l32 lab=vdd}
T {precharge done in under 1 ns of the 31 ns reset} 840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 1020 -170 0 1 {name=l35 lab=xn}
C {lab_pin.sym} 1020 -200 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1220 -170 0 1 {name=l39 lab=dp}
C {lab_pin.sym} 1220 -200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1420 -170 0 1 {name=l43 lab=dn}
C {lab_pin.sym} 1420 -200 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M24 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1620 -170 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1620 -200 0 1 {name=l48 lab=vdd}
T {tail held high in reset, so the input pair is off and its gate load stays small and steady} 1640 -260 0 0 0.2 0.2 {}
T {inverters isolate the latch nodes from the state of the sr latch} 0 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=xp}
C {lab_pin.sym} 20 530 0 1 {name=l51 lab=sp}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=vdd}
T {minimum, drives one nor gate} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l53 lab=sp}
C {lab_pin.sym} 180 500 0 0 {name=l54 lab=xp}
C {lab_pin.sym} 220 530 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 220 500 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l58 lab=xn}
C {lab_pin.sym} 420 530 0 1 {name=l59 lab=sn}
C {lab_pin.sym} 420 500 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l61 lab=sn}
C {lab_pin.sym} 580 500 0 0 {name=l62 lab=xn}
C {lab_pin.sym} 620 530 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l64 lab=vss}
T {nor sr latch holds the decision through reset} 0 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=sn}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=stack_outp}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l69 lab=stack_outp}
C {lab_pin.sym} -20 1000 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 20 1030 0 1 {name=l71 lab=outp}
C {lab_pin.sym} 20 1000 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M18 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 180 800 0 0 {name=l74 lab=sn}
C {lab_pin.sym} 220 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 220 800 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 380 800 0 0 {name=l78 lab=outn}
C {lab_pin.sym} 420 830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 980 800 0 0 {name=l82 lab=sp}
C {lab_pin.sym} 1020 830 0 1 {name=l83 lab=stack_outn}
C {lab_pin.sym} 1020 800 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l85 lab=stack_outn}
C {lab_pin.sym} 980 1000 0 0 {name=l86 lab=outp}
C {lab_pin.sym} 1020 1030 0 1 {name=l87 lab=outn}
C {lab_pin.sym} 1020 1000 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M22 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l89 lab=outn}
C {lab_pin.sym} 1180 800 0 0 {name=l90 lab=sp}
C {lab_pin.sym} 1220 830 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l93 lab=outn}
C {lab_pin.sym} 1380 800 0 0 {name=l94 lab=outp}
C {lab_pin.sym} 1420 830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l96 lab=vss}
T {wire load estimate, 20 um of met1 on each latch node and output} 0 1150 0 0 0.3 0.3 {}
C {capa.sym} 0 1250 0 0 {name=C1 value=2f}
C {lab_pin.sym} 0 1220 0 1 {name=l97 lab=xp}
C {lab_pin.sym} 0 1280 0 1 {name=l98 lab=vss}
C {capa.sym} 200 1250 0 0 {name=C2 value=2f}
C {lab_pin.sym} 200 1220 0 1 {name=l99 lab=xn}
C {lab_pin.sym} 200 1280 0 1 {name=l100 lab=vss}
C {capa.sym} 400 1250 0 0 {name=C3 value=2f}
C {lab_pin.sym} 400 1220 0 1 {name=l101 lab=outp}
C {lab_pin.sym} 400 1280 0 1 {name=l102 lab=vss}
C {capa.sym} 600 1250 0 0 {name=C4 value=2f}
C {lab_pin.sym} 600 1220 0 1 {name=l103 lab=outn}
C {lab_pin.sym} 600 1280 0 1 {name=l104 lab=vss}
