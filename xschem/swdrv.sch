v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {both phases of one logic line for cmos switches; scaled with m to the gate load} -160 -200 0 0 0.3 0.3 {}
C {ipin.sym} -160 -120 0 0 {name=p1 lab=in}
C {opin.sym} -160 -90 0 0 {name=p2 lab=out}
C {opin.sym} -160 -60 0 0 {name=p3 lab=out_b}
C {iopin.sym} -160 -30 0 0 {name=p4 lab=vdd}
C {iopin.sym} -160 0 0 0 {name=p5 lab=vss}
T {first stage} 0 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=out_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=out_b}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=vss}
T {output stage, twice the first} 200 -170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l9 lab=out_b}
C {lab_pin.sym} 220 -130 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 220 -100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -70 0 1 {name=l12 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=out_b}
C {lab_pin.sym} 220 -30 0 1 {name=l14 lab=out}
C {lab_pin.sym} 220 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 30 0 1 {name=l16 lab=vss}
T {wire load estimate, 30 um of met1 on each phase} 400 -170 0 0 0.3 0.3 {}
C {capa.sym} 400 -100 0 0 {name=C1 value=3f}
C {lab_pin.sym} 400 -130 0 0 {name=l17 lab=out}
C {lab_pin.sym} 400 -70 0 0 {name=l18 lab=vss}
C {capa.sym} 480 -100 0 0 {name=C2 value=3f}
C {lab_pin.sym} 480 -130 0 0 {name=l19 lab=out_b}
C {lab_pin.sym} 480 -70 0 0 {name=l20 lab=vss}
