v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt on both sides: a 0.9 V signal still sees about 9 kohm at ss, 1.71 V, -20 C} -160 -160 0 0 0.3 0.3 {}
T {scaled with m at each use} -160 -130 0 0 0.3 0.3 {}
C {iopin.sym} -160 -80 0 0 {name=p1 lab=a}
C {iopin.sym} -160 -50 0 0 {name=p2 lab=b}
C {ipin.sym} -160 -20 0 0 {name=p3 lab=en}
C {ipin.sym} -160 10 0 0 {name=p4 lab=en_b}
C {iopin.sym} -160 40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -160 70 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt pmos has no bin below 0.35 um} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=a}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=b}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
