.subckt residue inp inn outp outn top2p top2n vcm vdda vssa az az_b en en_b amp amp_b
+ cs2 cs2_b cs1a cs1a_b cs1b cs1b_b fb1a fb1a_b fb1b fb1b_b rst2 rst2_b rst1a rst1a_b rst1b rst1b_b

* ring amplifiers
xampp inp outp az az_b en en_b amp amp_b vdda vssa ringamp
xampn inn outn az az_b en en_b amp amp_b vdda vssa ringamp

* outputs held at vcm until the loop closes, so C_F lands on vcm and not on a rail, and no
* state is carried from one conversion to the next on a floating output
xswop outp vcm amp_b amp vdda vssa tgate
xswon outn vcm amp_b amp vdda vssa tgate

* common-mode feedback
xcmfb outp outn inp inn vcm amp amp_b vdda vssa cmfb

* C_F, 8 units a side, top plates on the summing nodes
xcfp1 inp feedp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcfp2 inp feedp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcfp3 inp feedp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcfp4 inp feedp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcfp5 inp feedp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcfp6 inp feedp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcfp7 inp feedp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcfp8 inp feedp sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcfn1 inn feedn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcfn2 inn feedn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcfn3 inn feedn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcfn4 inn feedn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcfn5 inn feedn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcfn6 inn feedn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcfn7 inn feedn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcfn8 inn feedn sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xswfp feedp outp amp amp_b vdda vssa tgate m=2
xswfn feedn outn amp amp_b vdda vssa tgate m=2
xswfpr feedp vcm amp_b amp vdda vssa tgate
xswfnr feedn vcm amp_b amp vdda vssa tgate

* C_RES2, a floating pair of 19 units a side: the drawn plates carry about 22 fF of wiring
* beside the units, and with 20 units the extracted stage read a = 2.043 at tt against 1.970 with 19
* the far plates are joined and see vcm only in reset, so no common mode is stored
xcr2p1 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2p2 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2p3 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2p4 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2p5 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2p6 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2p7 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2p8 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2p9 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2p10 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2p11 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2p12 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2p13 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2p14 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2p15 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2p16 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2p17 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2p18 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2p19 res2p res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n1 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n2 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n3 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n4 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n5 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n6 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n7 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n8 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n9 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n10 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n11 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n12 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n13 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n14 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n15 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n16 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n17 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n18 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr2n19 res2n res2far sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
* sharing switches are single native nmos. A cmos pair left 2 to 3 % of signal-dependent charge
* on the floating pair, and an lvt nmos has only about 0.1 V of overdrive on a plate near 0.95 V
* at ss, 1.71 V, -20 C, so its on-resistance (7 to 90 kohm) and with it the shared charge
* followed its threshold mismatch. The native device stays near 2.7 kohm over the plate range.
xsw2sp res2p cs2 top2p vssa sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xsw2sn res2n cs2 top2n vssa sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xsw2ap res2p inp amp amp_b vdda vssa tgate
xsw2an res2n inn amp amp_b vdda vssa tgate
xsw2rp res2p vcm rst2 rst2_b vdda vssa tgate
xsw2rn res2n vcm rst2 rst2_b vdda vssa tgate
xsw2rf res2far vcm rst2 rst2_b vdda vssa tgate

* C_RES1 set a, 12 units a side, joined crossed to the summing nodes
xcr1ap1 res1ap res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1ap2 res1ap res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1ap3 res1ap res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1ap4 res1ap res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1ap5 res1ap res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1ap6 res1ap res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1ap7 res1ap res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1ap8 res1ap res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1ap9 res1ap res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1ap10 res1ap res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1ap11 res1ap res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1ap12 res1ap res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1an1 res1an res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1an2 res1an res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1an3 res1an res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1an4 res1an res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1an5 res1an res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1an6 res1an res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1an7 res1an res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1an8 res1an res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1an9 res1an res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1an10 res1an res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1an11 res1an res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1an12 res1an res1afar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xsw1asp res1ap cs1a top2p vssa sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xsw1asn res1an cs1a top2n vssa sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xsw1afp res1ap inn fb1a fb1a_b vdda vssa tgate
xsw1afn res1an inp fb1a fb1a_b vdda vssa tgate
xsw1arp res1ap vcm rst1a rst1a_b vdda vssa tgate
xsw1arn res1an vcm rst1a rst1a_b vdda vssa tgate
xsw1arf res1afar vcm rst1a rst1a_b vdda vssa tgate

* C_RES1 set b, 12 units a side, joined crossed to the summing nodes
xcr1bp1 res1bp res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bp2 res1bp res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bp3 res1bp res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bp4 res1bp res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bp5 res1bp res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bp6 res1bp res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bp7 res1bp res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bp8 res1bp res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bp9 res1bp res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bp10 res1bp res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bp11 res1bp res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bp12 res1bp res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bn1 res1bn res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bn2 res1bn res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bn3 res1bn res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bn4 res1bn res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bn5 res1bn res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bn6 res1bn res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bn7 res1bn res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bn8 res1bn res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bn9 res1bn res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bn10 res1bn res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bn11 res1bn res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xcr1bn12 res1bn res1bfar sky130_fd_pr__cap_mim_m3_1 W=3 L=3 m=1
xsw1bsp res1bp cs1b top2p vssa sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xsw1bsn res1bn cs1b top2n vssa sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xsw1bfp res1bp inn fb1b fb1b_b vdda vssa tgate
xsw1bfn res1bn inp fb1b fb1b_b vdda vssa tgate
xsw1brp res1bp vcm rst1b rst1b_b vdda vssa tgate
xsw1brn res1bn vcm rst1b rst1b_b vdda vssa tgate
xsw1brf res1bfar vcm rst1b rst1b_b vdda vssa tgate
.ends residue
