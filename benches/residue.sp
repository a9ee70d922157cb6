residue stage settling, error-feedback coefficients and common-mode carry

.include spice/residue.spice

.param T=31.25n tr=1n vin=37.5m

* reltol is tightened because the default moved settled outputs by about 1 mV. Gear, because
* the trapezoidal rule leaves a two-step sawtooth on a settled output and, at this reltol, reads
* a about 0.1 % low against either method at reltol 1e-5
.option reltol=1e-4 method=gear
* KLU breaks .noise, so a noise run that reuses this netlist must drop this line
.option klu
* The truncation tolerance is eased from its default of 7 to 20 outside the paced windows, which
* takes a fifth off the run; inside them the pacing, raised to match, still holds the step. At tt
* it moved settle_error_mv by 0.003 mV and a by 0.0003.
.option trtol=20

* step pacing over the settling and tail windows
* ngspice caps the step only for a whole run, so four capacitors on a 4.9 GHz four-phase set
* hold the step near 30 ps from pace_from into each amplify phase to its end. The 10 V offset
* makes the charge term set each capacitor's truncation tolerance, and with four phases the
* largest error varies by under 10 % over a cycle, so steps stay even and are not rejected. A
* quadrature pair without the offset swung between 16 and 30 ps and had half its steps rejected.
.param pace_from=190n period={32*T} pace_start={21*T + pace_from - 2n} pace_end={29*T + 2n}
* A step of about a whole number of pacing periods sees the sine as a slow wave and is kept, so
* the pulse puts a breakpoint where the pacing starts, after which ngspice restarts below 0.1 ns.
vpacebreak pace_break 0 pulse(0 1 {pace_start} 0.5n 0.5n 1n {period})
rpacebreak pace_break 0 1k
bpace pace 0 v = max(0, min(1, min((time - period*floor(time/period) - pace_start)/2e-9,
+ (pace_end - time + period*floor(time/period))/2e-9)))
bpace0 pace0 0 v = 10 + v(pace)*sin(2*pi*4.9e9*time)
bpace1 pace1 0 v = 10 + v(pace)*sin(2*pi*4.9e9*time + pi/4)
bpace2 pace2 0 v = 10 + v(pace)*sin(2*pi*4.9e9*time + pi/2)
bpace3 pace3 0 v = 10 + v(pace)*sin(2*pi*4.9e9*time + 3*pi/4)
cpace0 pace0 0 1p
cpace1 pace1 0 1p
cpace2 pace2 0 1p
cpace3 pace3 0 1p

* supplies, references and input
vsupply supply 0 {vdd}
rsupply supply vdda 1
vres vdda vres 0
vdriver driver 0 {vdd}
rdriver driver vdrv 1
vground vssa 0 0
vrp refp 0 1.3
rrp refp vrefp 10
vrn refn 0 0.5
rrn refn vrefn 10
vcm0 cm 0 0.9
rcm cm vcm 10
* the stage-2 top plates sample 50 mV of common mode in period 2, for cm_carry
vcm2 cm2 0 pwl(0 0.9 {84.5*T} 0.9 {84.5*T+tr} 0.95 {92.75*T} 0.95 {92.75*T+tr} 0.9)
rcm2 cm2 vcm2 10
vip ip 0 {0.9+vin/2}
rip ip vinp 500
vin in 0 {0.9-vin/2}
rin in vinn 500

* stage 1 leaves 37.5 mV of residue in period 0, the full-scale step, and -12.5 mV in periods 1 to 3
* stage 2 is forced to codes 39, 27 and -39 on the samples of periods 0 to 2, so periods 1 and 2 differ
* only in e2 (a), and C_RES1 shares only in period 2, so set b returns e2 of period 1 in period 3 (k1)

* phase lines, each through its own driver as in the macro and through 1 kohm for the logic
* cell that drives it
vsmp1 smp1 0 pulse(0 {vdd} {0*T} {tr} {tr} {8*T-tr} {32*T})
rsmp1 smp1 smp1_in 1k
xdsmp1 smp1_in g_smp1 g_smp1_b vdrv vssa swdrv m=4
vtsmp1 tsmp1 0 pulse(0 {vdd} {0*T} {tr} {tr} {7.5*T-tr} {32*T})
rtsmp1 tsmp1 tsmp1_in 1k
xdtsmp1 tsmp1_in g_tsmp1 g_tsmp1_b vdrv vssa swdrv m=2
vcm1_0 cm1_0 0 pulse(0 {vdd} {8.5*T} {tr} {tr} {1*T-tr} {32*T})
rcm1_0 cm1_0 cm1_0_in 1k
xdcm1_0 cm1_0_in g_cm1_0 g_cm1_0_b vdrv vssa swdrv m=2
vcm1_1 cm1_1 0 pulse(0 {vdd} {8.5*T} {tr} {tr} {3*T-tr} {32*T})
rcm1_1 cm1_1 cm1_1_in 1k
xdcm1_1 cm1_1_in g_cm1_1 g_cm1_1_b vdrv vssa swdrv m=2
vcm1_2 cm1_2 0 pulse(0 {vdd} {8.5*T} {tr} {tr} {5*T-tr} {32*T})
rcm1_2 cm1_2 cm1_2_in 1k
xdcm1_2 cm1_2_in g_cm1_2 g_cm1_2_b vdrv vssa swdrv
vcm1_3 cm1_3 0 pulse(0 {vdd} {8.5*T} {tr} {tr} {7*T-tr} {32*T})
rcm1_3 cm1_3 cm1_3_in 1k
xdcm1_3 cm1_3_in g_cm1_3 g_cm1_3_b vdrv vssa swdrv
vcm1_4 cm1_4 0 pulse(0 {vdd} {8.5*T} {tr} {tr} {9*T-tr} {32*T})
rcm1_4 cm1_4 cm1_4_in 1k
xdcm1_4 cm1_4_in g_cm1_4 g_cm1_4_b vdrv vssa swdrv
vcm1_5 cm1_5 0 pulse(0 {vdd} {8.5*T} {tr} {tr} {11*T-tr} {32*T})
rcm1_5 cm1_5 cm1_5_in 1k
xdcm1_5 cm1_5_in g_cm1_5 g_cm1_5_b vdrv vssa swdrv
vup1_0 up1_0 0 pulse(0 {vdd} {10*T} {tr} {tr} {21.5*T-tr} {32*T})
rup1_0 up1_0 up1_0_in 1k
xdup1_0 up1_0_in g_up1_0 g_up1_0_b vdrv vssa swdrv m=2
vdn1_0 dn1_0 0 0
rdn1_0 dn1_0 dn1_0_in 1k
xddn1_0 dn1_0_in g_dn1_0 g_dn1_0_b vdrv vssa swdrv m=2
vup1_1 up1_1 0 0
rup1_1 up1_1 up1_1_in 1k
xdup1_1 up1_1_in g_up1_1 g_up1_1_b vdrv vssa swdrv m=2
vdn1_1 dn1_1 0 pulse(0 {vdd} {12*T} {tr} {tr} {19.5*T-tr} {32*T})
rdn1_1 dn1_1 dn1_1_in 1k
xddn1_1 dn1_1_in g_dn1_1 g_dn1_1_b vdrv vssa swdrv m=2
vup1_2 up1_2 0 0
rup1_2 up1_2 up1_2_in 1k
xdup1_2 up1_2_in g_up1_2 g_up1_2_b vdrv vssa swdrv
vdn1_2 dn1_2 0 pulse(0 {vdd} {14*T} {tr} {tr} {17.5*T-tr} {32*T})
rdn1_2 dn1_2 dn1_2_in 1k
xddn1_2 dn1_2_in g_dn1_2 g_dn1_2_b vdrv vssa swdrv
vup1_3 up1_3 0 pulse(0 {vdd} {16*T} {tr} {tr} {15.5*T-tr} {32*T})
rup1_3 up1_3 up1_3_in 1k
xdup1_3 up1_3_in g_up1_3 g_up1_3_b vdrv vssa swdrv
vdn1_3 dn1_3 0 0
rdn1_3 dn1_3 dn1_3_in 1k
xddn1_3 dn1_3_in g_dn1_3 g_dn1_3_b vdrv vssa swdrv
vup1_4 up1_4 0 0
rup1_4 up1_4 up1_4_in 1k
xdup1_4 up1_4_in g_up1_4 g_up1_4_b vdrv vssa swdrv
vdn1_4 dn1_4 0 pulse(0 {vdd} {18*T} {tr} {tr} {13.5*T-tr} {32*T})
rdn1_4 dn1_4 dn1_4_in 1k
xddn1_4 dn1_4_in g_dn1_4 g_dn1_4_b vdrv vssa swdrv
vup1_5 up1_5 0 pwl(0 0 {52*T} 0 {52*T+tr} {vdd} {63.5*T} {vdd} {63.5*T+tr} 0 {84*T} 0 {84*T+tr}
+ {vdd} {95.5*T} {vdd} {95.5*T+tr} 0 {116*T} 0 {116*T+tr} {vdd} {127.5*T} {vdd} {127.5*T+tr} 0)
rup1_5 up1_5 up1_5_in 1k
xdup1_5 up1_5_in g_up1_5 g_up1_5_b vdrv vssa swdrv
vdn1_5 dn1_5 0 pwl(0 0 {20*T} 0 {20*T+tr} {vdd} {31.5*T} {vdd} {31.5*T+tr} 0)
rdn1_5 dn1_5 dn1_5_in 1k
xddn1_5 dn1_5_in g_dn1_5 g_dn1_5_b vdrv vssa swdrv
vaz az 0 pulse(0 {vdd} {0*T} {tr} {tr} {7*T-tr} {32*T})
raz az az_in 1k
xdaz az_in g_az g_az_b vdrv vssa swdrv
ven en 0 pulse(0 {vdd} {20*T} {tr} {tr} {9*T-tr} {32*T})
ren en en_in 1k
xden en_in g_en g_en_b vdrv vssa swdrv
vamp amp 0 pulse(0 {vdd} {21*T} {tr} {tr} {8*T-tr} {32*T})
ramp amp amp_in 1k
xdamp amp_in g_amp g_amp_b vdrv vssa swdrv
vcs2 cs2 0 pwl(0 0 {42*T} 0 {42*T+tr} {vdd} {43*T} {vdd} {43*T+tr} 0 {74*T} 0 {74*T+tr} {vdd}
+ {75*T} {vdd} {75*T+tr} 0 {106*T} 0 {106*T+tr} {vdd} {107*T} {vdd} {107*T+tr} 0)
rcs2 cs2 cs2_in 1k
xdcs2 cs2_in g_cs2 g_cs2_b vdrv vssa swdrv
vcs1a cs1a 0 pwl(0 0 {108*T} 0 {108*T+tr} {vdd} {109*T} {vdd} {109*T+tr} 0)
rcs1a cs1a cs1a_in 1k
xdcs1a cs1a_in g_cs1a g_cs1a_b vdrv vssa swdrv
vcs1b cs1b 0 pwl(0 0 {76*T} 0 {76*T+tr} {vdd} {77*T} {vdd} {77*T+tr} 0)
rcs1b cs1b cs1b_in 1k
xdcs1b cs1b_in g_cs1b g_cs1b_b vdrv vssa swdrv
vfb1a fb1a 0 pwl(0 0 {8*T} 0 {8*T+tr} {vdd} {29*T} {vdd} {29*T+tr} 0 {72*T} 0 {72*T+tr} {vdd}
+ {93*T} {vdd} {93*T+tr} 0)
rfb1a fb1a fb1a_in 1k
xdfb1a fb1a_in g_fb1a g_fb1a_b vdrv vssa swdrv
vfb1b fb1b 0 pwl(0 0 {40*T} 0 {40*T+tr} {vdd} {61*T} {vdd} {61*T+tr} 0 {104*T} 0 {104*T+tr} {vdd}
+ {125*T} {vdd} {125*T+tr} 0)
rfb1b fb1b fb1b_in 1k
xdfb1b fb1b_in g_fb1b g_fb1b_b vdrv vssa swdrv
vrst2 rst2 0 pwl(0 {vdd} {1*T} {vdd} {1*T+tr} 0 {29.5*T} 0 {29.5*T+tr} {vdd} {32*T} {vdd} {32*T+tr}
+ 0 {61.5*T} 0 {61.5*T+tr} {vdd} {64*T} {vdd} {64*T+tr} 0 {93.5*T} 0 {93.5*T+tr} {vdd} {96*T} {vdd}
+ {96*T+tr} 0 {125.5*T} 0 {125.5*T+tr} {vdd} {128*T} {vdd} {128*T+tr} 0)
rrst2 rst2 rst2_in 1k
xdrst2 rst2_in g_rst2 g_rst2_b vdrv vssa swdrv
vrst1a rst1a 0 pwl(0 {vdd} {1*T} {vdd} {1*T+tr} 0 {29.5*T} 0 {29.5*T+tr} {vdd} {32*T} {vdd}
+ {32*T+tr} 0 {93.5*T} 0 {93.5*T+tr} {vdd} {96*T} {vdd} {96*T+tr} 0)
rrst1a rst1a rst1a_in 1k
xdrst1a rst1a_in g_rst1a g_rst1a_b vdrv vssa swdrv
vrst1b rst1b 0 pwl(0 {vdd} {1*T} {vdd} {1*T+tr} 0 {61.5*T} 0 {61.5*T+tr} {vdd} {64*T} {vdd}
+ {64*T+tr} 0 {125.5*T} 0 {125.5*T+tr} {vdd} {128*T} {vdd} {128*T+tr} 0)
rrst1b rst1b rst1b_in 1k
xdrst1b rst1b_in g_rst1b g_rst1b_b vdrv vssa swdrv
vsmp2 smp2 0 pulse(0 {vdd} {21*T} {tr} {tr} {8*T-tr} {32*T})
rsmp2 smp2 smp2_in 1k
xdsmp2 smp2_in g_smp2 g_smp2_b vdrv vssa swdrv m=2
vtsmp2 tsmp2 0 pwl(0 {vdd} {1.5*T} {vdd} {1.5*T+tr} 0 {21*T} 0 {21*T+tr} {vdd} {27.5*T} {vdd} {27.5*T+tr} 0
+ {53*T} 0 {53*T+tr} {vdd} {59.5*T} {vdd} {59.5*T+tr} 0 {85*T} 0 {85*T+tr} {vdd} {91.5*T} {vdd}
+ {91.5*T+tr} 0 {117*T} 0 {117*T+tr} {vdd} {123.5*T} {vdd} {123.5*T+tr} 0)
rtsmp2 tsmp2 tsmp2_in 1k
xdtsmp2 tsmp2_in g_tsmp2 g_tsmp2_b vdrv vssa swdrv
vcmp2 cmp2 0 pwl(0 {vdd} {1*T} {vdd} {1*T+tr} 0 {2*T} 0 {2*T+tr} {vdd} {3*T} {vdd} {3*T+tr} 0 {4*T}
+ 0 {4*T+tr} {vdd} {5*T} {vdd} {5*T+tr} 0 {6*T} 0 {6*T+tr} {vdd} {7*T} {vdd} {7*T+tr} 0 {8*T} 0
+ {8*T+tr} {vdd} {9*T} {vdd} {9*T+tr} 0 {30*T} 0 {30*T+tr} {vdd} {31*T} {vdd} {31*T+tr} 0 {32*T} 0
+ {32*T+tr} {vdd} {33*T} {vdd} {33*T+tr} 0 {34*T} 0 {34*T+tr} {vdd} {35*T} {vdd} {35*T+tr} 0 {36*T}
+ 0 {36*T+tr} {vdd} {37*T} {vdd} {37*T+tr} 0 {38*T} 0 {38*T+tr} {vdd} {39*T} {vdd} {39*T+tr} 0
+ {40*T} 0 {40*T+tr} {vdd} {41*T} {vdd} {41*T+tr} 0 {62*T} 0 {62*T+tr} {vdd} {63*T} {vdd} {63*T+tr}
+ 0 {64*T} 0 {64*T+tr} {vdd} {65*T} {vdd} {65*T+tr} 0 {66*T} 0 {66*T+tr} {vdd} {67*T} {vdd}
+ {67*T+tr} 0 {68*T} 0 {68*T+tr} {vdd} {69*T} {vdd} {69*T+tr} 0 {70*T} 0 {70*T+tr} {vdd} {71*T}
+ {vdd} {71*T+tr} 0 {72*T} 0 {72*T+tr} {vdd} {73*T} {vdd} {73*T+tr} 0 {94*T} 0 {94*T+tr} {vdd}
+ {95*T} {vdd} {95*T+tr} 0 {96*T} 0 {96*T+tr} {vdd} {97*T} {vdd} {97*T+tr} 0 {98*T} 0 {98*T+tr}
+ {vdd} {99*T} {vdd} {99*T+tr} 0 {100*T} 0 {100*T+tr} {vdd} {101*T} {vdd} {101*T+tr} 0 {102*T} 0
+ {102*T+tr} {vdd} {103*T} {vdd} {103*T+tr} 0 {104*T} 0 {104*T+tr} {vdd} {105*T} {vdd} {105*T+tr} 0
+ {126*T} 0 {126*T+tr} {vdd} {127*T} {vdd} {127*T+tr} 0)
rcmp2 cmp2 cmp2_in 1k
xdcmp2 cmp2_in g_cmp2 g_cmp2_b vdrv vssa swdrv
vcm2_0 cm2_0 0 pwl(0 0 {19.5*T} 0 {19.5*T+tr} {vdd} {20.5*T} {vdd} {20.5*T+tr} 0 {29.5*T} 0
+ {29.5*T+tr} {vdd} {30.5*T} {vdd} {30.5*T+tr} 0 {51.5*T} 0 {51.5*T+tr} {vdd} {52.5*T} {vdd}
+ {52.5*T+tr} 0 {61.5*T} 0 {61.5*T+tr} {vdd} {62.5*T} {vdd} {62.5*T+tr} 0 {83.5*T} 0 {83.5*T+tr}
+ {vdd} {84.5*T} {vdd} {84.5*T+tr} 0 {93.5*T} 0 {93.5*T+tr} {vdd} {94.5*T} {vdd} {94.5*T+tr} 0
+ {115.5*T} 0 {115.5*T+tr} {vdd} {116.5*T} {vdd} {116.5*T+tr} 0)
rcm2_0 cm2_0 cm2_0_in 1k
xdcm2_0 cm2_0_in g_cm2_0 g_cm2_0_b vdrv vssa swdrv
vup2_0 up2_0 0 pwl(0 {vdd} {19*T} {vdd} {19*T+tr} 0 {31*T} 0 {31*T+tr} {vdd} {51*T} {vdd} {51*T+tr}
+ 0 {63*T} 0 {63*T+tr} {vdd} {83*T} {vdd} {83*T+tr} 0)
rup2_0 up2_0 up2_0_in 1k
xdup2_0 up2_0_in g_up2_0 g_up2_0_b vdrv vssa swdrv
vdn2_0 dn2_0 0 pwl(0 0 {95*T} 0 {95*T+tr} {vdd} {115*T} {vdd} {115*T+tr} 0)
rdn2_0 dn2_0 dn2_0_in 1k
xddn2_0 dn2_0_in g_dn2_0 g_dn2_0_b vdrv vssa swdrv
vcm2_1 cm2_1 0 pwl(0 {vdd} {0.5*T} {vdd} {0.5*T+tr} 0 {19.5*T} 0 {19.5*T+tr} {vdd} {20.5*T} {vdd}
+ {20.5*T+tr} 0 {29.5*T} 0 {29.5*T+tr} {vdd} {32.5*T} {vdd} {32.5*T+tr} 0 {51.5*T} 0 {51.5*T+tr}
+ {vdd} {52.5*T} {vdd} {52.5*T+tr} 0 {61.5*T} 0 {61.5*T+tr} {vdd} {64.5*T} {vdd} {64.5*T+tr} 0
+ {83.5*T} 0 {83.5*T+tr} {vdd} {84.5*T} {vdd} {84.5*T+tr} 0 {93.5*T} 0 {93.5*T+tr} {vdd} {96.5*T}
+ {vdd} {96.5*T+tr} 0 {115.5*T} 0 {115.5*T+tr} {vdd} {116.5*T} {vdd} {116.5*T+tr} 0)
rcm2_1 cm2_1 cm2_1_in 1k
xdcm2_1 cm2_1_in g_cm2_1 g_cm2_1_b vdrv vssa swdrv
vup2_1 up2_1 0 pwl(0 0 {33*T} 0 {33*T+tr} {vdd} {51*T} {vdd} {51*T+tr} 0)
rup2_1 up2_1 up2_1_in 1k
xdup2_1 up2_1_in g_up2_1 g_up2_1_b vdrv vssa swdrv
vdn2_1 dn2_1 0 pwl(0 0 {1*T} 0 {1*T+tr} {vdd} {19*T} {vdd} {19*T+tr} 0 {65*T} 0 {65*T+tr} {vdd}
+ {83*T} {vdd} {83*T+tr} 0 {97*T} 0 {97*T+tr} {vdd} {115*T} {vdd} {115*T+tr} 0)
rdn2_1 dn2_1 dn2_1_in 1k
xddn2_1 dn2_1_in g_dn2_1 g_dn2_1_b vdrv vssa swdrv
vcm2_2 cm2_2 0 pwl(0 {vdd} {2.5*T} {vdd} {2.5*T+tr} 0 {19.5*T} 0 {19.5*T+tr} {vdd} {20.5*T} {vdd}
+ {20.5*T+tr} 0 {29.5*T} 0 {29.5*T+tr} {vdd} {34.5*T} {vdd} {34.5*T+tr} 0 {51.5*T} 0 {51.5*T+tr}
+ {vdd} {52.5*T} {vdd} {52.5*T+tr} 0 {61.5*T} 0 {61.5*T+tr} {vdd} {66.5*T} {vdd} {66.5*T+tr} 0
+ {83.5*T} 0 {83.5*T+tr} {vdd} {84.5*T} {vdd} {84.5*T+tr} 0 {93.5*T} 0 {93.5*T+tr} {vdd} {98.5*T}
+ {vdd} {98.5*T+tr} 0 {115.5*T} 0 {115.5*T+tr} {vdd} {116.5*T} {vdd} {116.5*T+tr} 0)
rcm2_2 cm2_2 cm2_2_in 1k
xdcm2_2 cm2_2_in g_cm2_2 g_cm2_2_b vdrv vssa swdrv
vup2_2 up2_2 0 pwl(0 0 {3*T} 0 {3*T+tr} {vdd} {19*T} {vdd} {19*T+tr} 0 {67*T} 0 {67*T+tr} {vdd}
+ {83*T} {vdd} {83*T+tr} 0 {99*T} 0 {99*T+tr} {vdd} {115*T} {vdd} {115*T+tr} 0)
rup2_2 up2_2 up2_2_in 1k
xdup2_2 up2_2_in g_up2_2 g_up2_2_b vdrv vssa swdrv
vdn2_2 dn2_2 0 pwl(0 0 {35*T} 0 {35*T+tr} {vdd} {51*T} {vdd} {51*T+tr} 0)
rdn2_2 dn2_2 dn2_2_in 1k
xddn2_2 dn2_2_in g_dn2_2 g_dn2_2_b vdrv vssa swdrv
vcm2_3 cm2_3 0 pwl(0 {vdd} {4.5*T} {vdd} {4.5*T+tr} 0 {19.5*T} 0 {19.5*T+tr} {vdd} {20.5*T} {vdd}
+ {20.5*T+tr} 0 {29.5*T} 0 {29.5*T+tr} {vdd} {36.5*T} {vdd} {36.5*T+tr} 0 {51.5*T} 0 {51.5*T+tr}
+ {vdd} {52.5*T} {vdd} {52.5*T+tr} 0 {61.5*T} 0 {61.5*T+tr} {vdd} {68.5*T} {vdd} {68.5*T+tr} 0
+ {83.5*T} 0 {83.5*T+tr} {vdd} {84.5*T} {vdd} {84.5*T+tr} 0 {93.5*T} 0 {93.5*T+tr} {vdd} {100.5*T}
+ {vdd} {100.5*T+tr} 0 {115.5*T} 0 {115.5*T+tr} {vdd} {116.5*T} {vdd} {116.5*T+tr} 0)
rcm2_3 cm2_3 cm2_3_in 1k
xdcm2_3 cm2_3_in g_cm2_3 g_cm2_3_b vdrv vssa swdrv
vup2_3 up2_3 0 pwl(0 0 {69*T} 0 {69*T+tr} {vdd} {83*T} {vdd} {83*T+tr} 0 {101*T} 0 {101*T+tr} {vdd}
+ {115*T} {vdd} {115*T+tr} 0)
rup2_3 up2_3 up2_3_in 1k
xdup2_3 up2_3_in g_up2_3 g_up2_3_b vdrv vssa swdrv
vdn2_3 dn2_3 0 pwl(0 0 {5*T} 0 {5*T+tr} {vdd} {19*T} {vdd} {19*T+tr} 0 {37*T} 0 {37*T+tr} {vdd}
+ {51*T} {vdd} {51*T+tr} 0)
rdn2_3 dn2_3 dn2_3_in 1k
xddn2_3 dn2_3_in g_dn2_3 g_dn2_3_b vdrv vssa swdrv
vcm2_4 cm2_4 0 pwl(0 {vdd} {6.5*T} {vdd} {6.5*T+tr} 0 {19.5*T} 0 {19.5*T+tr} {vdd} {20.5*T} {vdd}
+ {20.5*T+tr} 0 {29.5*T} 0 {29.5*T+tr} {vdd} {38.5*T} {vdd} {38.5*T+tr} 0 {51.5*T} 0 {51.5*T+tr}
+ {vdd} {52.5*T} {vdd} {52.5*T+tr} 0 {61.5*T} 0 {61.5*T+tr} {vdd} {70.5*T} {vdd} {70.5*T+tr} 0
+ {83.5*T} 0 {83.5*T+tr} {vdd} {84.5*T} {vdd} {84.5*T+tr} 0 {93.5*T} 0 {93.5*T+tr} {vdd} {102.5*T}
+ {vdd} {102.5*T+tr} 0 {115.5*T} 0 {115.5*T+tr} {vdd} {116.5*T} {vdd} {116.5*T+tr} 0)
rcm2_4 cm2_4 cm2_4_in 1k
xdcm2_4 cm2_4_in g_cm2_4 g_cm2_4_b vdrv vssa swdrv
vup2_4 up2_4 0 pwl(0 0 {7*T} 0 {7*T+tr} {vdd} {19*T} {vdd} {19*T+tr} 0 {39*T} 0 {39*T+tr} {vdd}
+ {51*T} {vdd} {51*T+tr} 0)
rup2_4 up2_4 up2_4_in 1k
xdup2_4 up2_4_in g_up2_4 g_up2_4_b vdrv vssa swdrv
vdn2_4 dn2_4 0 pwl(0 0 {71*T} 0 {71*T+tr} {vdd} {83*T} {vdd} {83*T+tr} 0 {103*T} 0 {103*T+tr} {vdd}
+ {115*T} {vdd} {115*T+tr} 0)
rdn2_4 dn2_4 dn2_4_in 1k
xddn2_4 dn2_4_in g_dn2_4 g_dn2_4_b vdrv vssa swdrv
vcm2_5 cm2_5 0 pwl(0 {vdd} {8.5*T} {vdd} {8.5*T+tr} 0 {19.5*T} 0 {19.5*T+tr} {vdd} {20.5*T} {vdd}
+ {20.5*T+tr} 0 {29.5*T} 0 {29.5*T+tr} {vdd} {40.5*T} {vdd} {40.5*T+tr} 0 {51.5*T} 0 {51.5*T+tr}
+ {vdd} {52.5*T} {vdd} {52.5*T+tr} 0 {61.5*T} 0 {61.5*T+tr} {vdd} {72.5*T} {vdd} {72.5*T+tr} 0
+ {83.5*T} 0 {83.5*T+tr} {vdd} {84.5*T} {vdd} {84.5*T+tr} 0 {93.5*T} 0 {93.5*T+tr} {vdd} {104.5*T}
+ {vdd} {104.5*T+tr} 0 {115.5*T} 0 {115.5*T+tr} {vdd} {116.5*T} {vdd} {116.5*T+tr} 0)
rcm2_5 cm2_5 cm2_5_in 1k
xdcm2_5 cm2_5_in g_cm2_5 g_cm2_5_b vdrv vssa swdrv
vup2_5 up2_5 0 pwl(0 0 {41*T} 0 {41*T+tr} {vdd} {51*T} {vdd} {51*T+tr} 0 {73*T} 0 {73*T+tr} {vdd}
+ {83*T} {vdd} {83*T+tr} 0)
rup2_5 up2_5 up2_5_in 1k
xdup2_5 up2_5_in g_up2_5 g_up2_5_b vdrv vssa swdrv
vdn2_5 dn2_5 0 pwl(0 0 {9*T} 0 {9*T+tr} {vdd} {19*T} {vdd} {19*T+tr} 0 {105*T} 0 {105*T+tr} {vdd}
+ {115*T} {vdd} {115*T+tr} 0)
rdn2_5 dn2_5 dn2_5_in 1k
xddn2_5 dn2_5_in g_dn2_5 g_dn2_5_b vdrv vssa swdrv

* stage 1 halves as source: the p half goes up on up1
xc1p t1p vinp vrefp vrefn vcm g_smp1 g_smp1_b g_tsmp1 g_tsmp1_b g_up1_0_b g_up1_1_b g_up1_2_b
+ g_up1_3_b g_up1_4_b g_up1_5_b g_dn1_0 g_dn1_1 g_dn1_2 g_dn1_3 g_dn1_4 g_dn1_5 g_cm1_0 g_cm1_1
+ g_cm1_2 g_cm1_3 g_cm1_4 g_cm1_5 g_cm1_0_b g_cm1_1_b g_cm1_2_b g_cm1_3_b g_cm1_4_b g_cm1_5_b vdda
+ vssa cdac1
xc1n t1n vinn vrefp vrefn vcm g_smp1 g_smp1_b g_tsmp1 g_tsmp1_b g_dn1_0_b g_dn1_1_b g_dn1_2_b
+ g_dn1_3_b g_dn1_4_b g_dn1_5_b g_up1_0 g_up1_1 g_up1_2 g_up1_3 g_up1_4 g_up1_5 g_cm1_0 g_cm1_1
+ g_cm1_2 g_cm1_3 g_cm1_4 g_cm1_5 g_cm1_0_b g_cm1_1_b g_cm1_2_b g_cm1_3_b g_cm1_4_b g_cm1_5_b vdda
+ vssa cdac1

* routes between blocks: summing nodes to cdac1, outputs and top plates to cdac2
cwsp t1p vssa 5f
cwsn t1n vssa 5f
cwop outp vssa 10f
cwon outn vssa 10f
cwtp t2p vssa 10f
cwtn t2n vssa 10f

* device under test
xres t1p t1n outp outn t2p t2n vcm vres vssa g_az g_az_b g_en g_en_b g_amp g_amp_b g_cs2 g_cs2_b
+ g_cs1a g_cs1a_b g_cs1b g_cs1b_b g_fb1a g_fb1a_b g_fb1b g_fb1b_b g_rst2 g_rst2_b g_rst1a g_rst1a_b
+ g_rst1b g_rst1b_b residue

* stage 2 halves and comparator as load
xc2p t2p outp vrefp vrefn vcm2 g_smp2 g_smp2_b g_tsmp2 g_tsmp2_b g_up2_0_b g_up2_1_b g_up2_2_b
+ g_up2_3_b g_up2_4_b g_up2_5_b g_dn2_0 g_dn2_1 g_dn2_2 g_dn2_3 g_dn2_4 g_dn2_5 g_cm2_0 g_cm2_1
+ g_cm2_2 g_cm2_3 g_cm2_4 g_cm2_5 g_cm2_0_b g_cm2_1_b g_cm2_2_b g_cm2_3_b g_cm2_4_b g_cm2_5_b vdda
+ vssa cdac2
xc2n t2n outn vrefp vrefn vcm2 g_smp2 g_smp2_b g_tsmp2 g_tsmp2_b g_dn2_0_b g_dn2_1_b g_dn2_2_b
+ g_dn2_3_b g_dn2_4_b g_dn2_5_b g_up2_0 g_up2_1 g_up2_2 g_up2_3 g_up2_4 g_up2_5 g_cm2_0 g_cm2_1
+ g_cm2_2 g_cm2_3 g_cm2_4 g_cm2_5 g_cm2_0_b g_cm2_1_b g_cm2_2_b g_cm2_3_b g_cm2_4_b g_cm2_5_b vdda
+ vssa cdac2
xk2 t2n t2p g_cmp2 k2p k2n vdda vssa strongarm2
xl2p k2p l2p l2p_b vdrv vssa swdrv
xl2n k2n l2n l2n_b vdrv vssa swdrv

.control
save v(outp) v(outn) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vcm) v(vres) i(vres)
save v(xres.xampp.drive_p) v(xres.xampp.drive_n) v(xres.xampn.drive_p) v(xres.xampn.drive_n)
tran 2n 3.91u

* figures come from vector operations on the saved waveforms, so nothing else prints as name = number
let tick = 31.25n
let points = length(time)
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn))/2 - v(vcm)
let draw = v(vres)*i(vres)
let energy = integ(draw)

let settle = 0
let settle_time = 0
let tail = 0
let cm_tail = 0
let cm_error = 0
let out_min = 9
let out_max = -9
let final = vector(4)
let cm_final = vector(4)
let n = 0
while n < 4
  let t0 = (32*n + 21)*tick
  let t1 = t0 + 200n
  let t2 = (32*n + 29)*tick
  let t3 = t2 - 25n
  let ts = (32*n + 28.5)*tick
  let i200 = floor(points - mean(time ge t1)*points + 0.5)
  let iend = floor(points - mean(time ge t2)*points + 0.5)
  let ismp = floor(points - mean(time ge ts)*points + 0.5)
  let v_end = vd[iend]

  let err = abs(vd - v_end)
  let amplify = (time ge t0)*(time le t2)
  let window = (time ge t1)*(time le t2)
  let tail_window = (time ge t3)*(time le t2)
  let e_max = vecmax(err*window)
  let t_last = vecmax(time*(err gt 2m)*amplify)
  let hi = vecmax(vd*tail_window - 9*(1 - tail_window))
  let lo = vecmin(vd*tail_window + 9*(1 - tail_window))
  let cm_hi = vecmax(vc*tail_window - 9*(1 - tail_window))
  let cm_lo = vecmin(vc*tail_window + 9*(1 - tail_window))
  let p200 = v(outp)[i200]
  let n200 = v(outn)[i200]
  let c_end = vc[iend]

  let final[n] = vd[ismp]
  let cm_final[n] = vc[ismp]
  if e_max > settle
    let settle = e_max
  end
  if t_last - t0 > settle_time
    let settle_time = t_last - t0
  end
  if hi - lo > tail
    let tail = hi - lo
  end
  if cm_hi - cm_lo > cm_tail
    let cm_tail = cm_hi - cm_lo
  end
  if p200 < out_min
    let out_min = p200
  end
  if n200 < out_min
    let out_min = n200
  end
  if p200 > out_max
    let out_max = p200
  end
  if n200 > out_max
    let out_max = n200
  end
  if n < 3
    if abs(c_end) > cm_error
      let cm_error = abs(c_end)
    end
  end
  let n = n + 1
end

* stage-2 errors e2 = input minus DAC value, with the codes that the bench forces (39, 27, -39)
let refs = vector(3)
let j = 0
while j < 3
  let kr = floor(points - mean(time ge (32*j + 41.9)*tick)*points + 0.5)
  let refs[j] = v(vrefp)[kr] - v(vrefn)[kr]
  let j = j + 1
end
let e2_0 = final[0] - refs[0]*39/77
let e2_1 = final[1] - refs[1]*27/77
let e2_2 = final[2] + refs[2]*39/77
let a = (final[2] - final[1])/(e2_1 - e2_0)
let k1 = (final[1] - final[3] + a*(e2_2 - e2_0))/e2_1
let kin = floor(points - mean(time ge 250n)*points + 0.5)
let gain = final[0]/(v(vinp)[kin] - v(vinn)[kin])
let cm_carry = abs(cm_final[3] - cm_final[2])/50m
let ka = floor(points - mean(time ge 1u)*points + 0.5)
let kb = floor(points - mean(time ge 3u)*points + 0.5)
let power = (energy[kb] - energy[ka])/(time[kb] - time[ka])

* full-scale step of period 0
let iz0 = floor(points - mean(time ge 29*tick)*points + 0.5)
let iaz = floor(points - mean(time ge 7*tick)*points + 0.5)
let full = vd[iz0]
let first_amplify = (time ge 21*tick)*(time le 29*tick)
let peak = vecmax(vd*full/abs(full)*first_amplify - 9*(1 - first_amplify))
let overshoot_pct = (peak - abs(full))/abs(full)*100

* dead zone at the end of amplify
let gap_p = v(xres.xampp.drive_p)[iz0] - v(xres.xampp.drive_n)[iz0]
let gap_n = v(xres.xampn.drive_p)[iz0] - v(xres.xampn.drive_n)[iz0]
let gate_gap_mv = (gap_p + gap_n)/2*1000

* The output stages are off during auto-zero, the CMFB is capacitive and the settled stage drives
* no load, so half the rise of the stage's supply current from the end of auto-zero to the end of
* amplify is taken as one output stage's quiescent current. It also holds any shift of the first
* two stages' current between their auto-zeroed and settled points, so it reads high: 0.95 uA on
* the schematic without wire loads at tt, where the output devices carried 0.68 and 0.75 uA.
let output_quiescent_ua = (i(vres)[iz0] - i(vres)[iaz])/2*1e6

* largest step inside the settling windows
let step_end = time[1,points-1]
let step = time[1,points-1] - time[0,points-2]
let phase = step_end - 32*tick*floor(step_end/(32*tick))
let in_window = (phase gt 21*tick + 200n)*(phase le 29*tick)
let window_step = vecmax(step*in_window)

let settle_error_mv = settle*1000
let settle_time_ns = settle_time*1e9
let tail_pp_mv = tail*1000
let cm_tail_pp_mv = cm_tail*1000
let cm_error_mv = cm_error*1000
let power_uw = power*1e6
echo "settle_error_mv = $&settle_error_mv"
echo "settle_time_ns = $&settle_time_ns"
echo "tail_pp_mv = $&tail_pp_mv"
echo "cm_tail_pp_mv = $&cm_tail_pp_mv"
echo "a = $&a"
echo "k1 = $&k1"
echo "gain = $&gain"
echo "cm_error_mv = $&cm_error_mv"
echo "cm_carry = $&cm_carry"
echo "out_min_v = $&out_min"
echo "out_max_v = $&out_max"
echo "power_uw = $&power_uw"
let window_step_ps = window_step*1e12
echo "window_step_ps = $&window_step_ps"
echo "stage-2 errors e2 (V): $&e2_0 $&e2_1 $&e2_2"
echo "overshoot_pct = $&overshoot_pct"
echo "gate_gap_mv = $&gate_gap_mv"
echo "output_quiescent_ua = $&output_quiescent_ua"
let gap_p_mv = gap_p*1000
let gap_n_mv = gap_n*1000
echo "gate gaps of the p and n ring amplifiers (mV): $&gap_p_mv $&gap_n_mv"
.endc
.end
