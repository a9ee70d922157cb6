residue stage after a slow supply ramp, against a normal start

.include spice/residue.spice

.param T=31.25n tr=1n vin=37.5m ramp=0 tramp=10u t0={ramp*tramp+0.5u}

* reltol is tightened because the default moved settled outputs by about 1 mV. Gear, because
* the trapezoidal rule leaves a two-step sawtooth on a settled output
.option reltol=1e-4 method=gear klu
* the truncation tolerance is eased from 7 to 20 outside the paced window, as in the residue deck
.option trtol=20

* step pacing over the measured amplify phase
* ngspice caps the step only for a whole run, so four capacitors on a 4.9 GHz four-phase set
* hold the step near 30 ps from pace_from into the second amplify phase to its end. The 10 V
* offset makes the charge term set each capacitor's truncation tolerance, so steps stay even and
* are not rejected. The normal start is not paced, because only its last sample is read.
.param pace_from=190n pace_start={t0 + 53*T + pace_from - 2n} pace_end={t0 + 61*T + 2n}
* a breakpoint where the pacing starts, as in the residue deck
vpacebreak pace_break 0 pulse(0 1 {pace_start} 0.5n 0.5n 1n)
rpacebreak pace_break 0 1k
bpace pace 0 v = ramp*max(0, min(1, min((time - pace_start)/2e-9, (pace_end - time)/2e-9)))
bpace0 pace0 0 v = 10 + v(pace)*sin(2*pi*4.9e9*time)
bpace1 pace1 0 v = 10 + v(pace)*sin(2*pi*4.9e9*time + pi/4)
bpace2 pace2 0 v = 10 + v(pace)*sin(2*pi*4.9e9*time + pi/2)
bpace3 pace3 0 v = 10 + v(pace)*sin(2*pi*4.9e9*time + 3*pi/4)
cpace0 pace0 0 1p
cpace1 pace1 0 1p
cpace2 pace2 0 1p
cpace3 pace3 0 1p

* supplies, references and input, all ramped together from 0 when ramp = 1
vsupply supply 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
rsupply supply vdda 10
vres vdda vres 0
vdriver driver 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
rdriver driver vdrv 10
vground vssa 0 0
vrp refp 0 pwl(0 {1.3*(1-ramp)} {tramp} 1.3)
rrp refp vrefp 10
vrn refn 0 pwl(0 {0.5*(1-ramp)} {tramp} 0.5)
rrn refn vrefn 10
vcm0 cm 0 pwl(0 {0.9*(1-ramp)} {tramp} 0.9)
rcm cm vcm 10
vip ip 0 pwl(0 {(0.9+vin/2)*(1-ramp)} {tramp} {0.9+vin/2})
rip ip vinp 500
vin in 0 pwl(0 {(0.9-vin/2)*(1-ramp)} {tramp} {0.9-vin/2})
rin in vinn 500

* the two conversions of periods 0 and 1 of the residue bench, starting at t0. Before t0 the
* lines are low but for the resets and tsmp2, which the control holds high while in reset

* phase lines, each through its own driver as in the macro and through 1 kohm for the logic
* cell that drives it
vsmp1 smp1 0 pulse(0 {vdd} {t0+0*T} {tr} {tr} {8*T-tr} {32*T})
rsmp1 smp1 smp1_in 1k
xdsmp1 smp1_in g_smp1 g_smp1_b vdrv vssa swdrv m=4
vtsmp1 tsmp1 0 pulse(0 {vdd} {t0+0*T} {tr} {tr} {7.5*T-tr} {32*T})
rtsmp1 tsmp1 tsmp1_in 1k
xdtsmp1 tsmp1_in g_tsmp1 g_tsmp1_b vdrv vssa swdrv m=2
vcm1_0 cm1_0 0 pulse(0 {vdd} {t0+8.5*T} {tr} {tr} {1*T-tr} {32*T})
rcm1_0 cm1_0 cm1_0_in 1k
xdcm1_0 cm1_0_in g_cm1_0 g_cm1_0_b vdrv vssa swdrv m=2
vcm1_1 cm1_1 0 pulse(0 {vdd} {t0+8.5*T} {tr} {tr} {3*T-tr} {32*T})
rcm1_1 cm1_1 cm1_1_in 1k
xdcm1_1 cm1_1_in g_cm1_1 g_cm1_1_b vdrv vssa swdrv m=2
vcm1_2 cm1_2 0 pulse(0 {vdd} {t0+8.5*T} {tr} {tr} {5*T-tr} {32*T})
rcm1_2 cm1_2 cm1_2_in 1k
xdcm1_2 cm1_2_in g_cm1_2 g_cm1_2_b vdrv vssa swdrv
vcm1_3 cm1_3 0 pulse(0 {vdd} {t0+8.5*T} {tr} {tr} {7*T-tr} {32*T})
rcm1_3 cm1_3 cm1_3_in 1k
xdcm1_3 cm1_3_in g_cm1_3 g_cm1_3_b vdrv vssa swdrv
vcm1_4 cm1_4 0 pulse(0 {vdd} {t0+8.5*T} {tr} {tr} {9*T-tr} {32*T})
rcm1_4 cm1_4 cm1_4_in 1k
xdcm1_4 cm1_4_in g_cm1_4 g_cm1_4_b vdrv vssa swdrv
vcm1_5 cm1_5 0 pulse(0 {vdd} {t0+8.5*T} {tr} {tr} {11*T-tr} {32*T})
rcm1_5 cm1_5 cm1_5_in 1k
xdcm1_5 cm1_5_in g_cm1_5 g_cm1_5_b vdrv vssa swdrv
vup1_0 up1_0 0 pulse(0 {vdd} {t0+10*T} {tr} {tr} {21.5*T-tr} {32*T})
rup1_0 up1_0 up1_0_in 1k
xdup1_0 up1_0_in g_up1_0 g_up1_0_b vdrv vssa swdrv m=2
vdn1_0 dn1_0 0 0
rdn1_0 dn1_0 dn1_0_in 1k
xddn1_0 dn1_0_in g_dn1_0 g_dn1_0_b vdrv vssa swdrv m=2
vup1_1 up1_1 0 0
rup1_1 up1_1 up1_1_in 1k
xdup1_1 up1_1_in g_up1_1 g_up1_1_b vdrv vssa swdrv m=2
vdn1_1 dn1_1 0 pulse(0 {vdd} {t0+12*T} {tr} {tr} {19.5*T-tr} {32*T})
rdn1_1 dn1_1 dn1_1_in 1k
xddn1_1 dn1_1_in g_dn1_1 g_dn1_1_b vdrv vssa swdrv m=2
vup1_2 up1_2 0 0
rup1_2 up1_2 up1_2_in 1k
xdup1_2 up1_2_in g_up1_2 g_up1_2_b vdrv vssa swdrv
vdn1_2 dn1_2 0 pulse(0 {vdd} {t0+14*T} {tr} {tr} {17.5*T-tr} {32*T})
rdn1_2 dn1_2 dn1_2_in 1k
xddn1_2 dn1_2_in g_dn1_2 g_dn1_2_b vdrv vssa swdrv
vup1_3 up1_3 0 pulse(0 {vdd} {t0+16*T} {tr} {tr} {15.5*T-tr} {32*T})
rup1_3 up1_3 up1_3_in 1k
xdup1_3 up1_3_in g_up1_3 g_up1_3_b vdrv vssa swdrv
vdn1_3 dn1_3 0 0
rdn1_3 dn1_3 dn1_3_in 1k
xddn1_3 dn1_3_in g_dn1_3 g_dn1_3_b vdrv vssa swdrv
vup1_4 up1_4 0 0
rup1_4 up1_4 up1_4_in 1k
xdup1_4 up1_4_in g_up1_4 g_up1_4_b vdrv vssa swdrv
vdn1_4 dn1_4 0 pulse(0 {vdd} {t0+18*T} {tr} {tr} {13.5*T-tr} {32*T})
rdn1_4 dn1_4 dn1_4_in 1k
xddn1_4 dn1_4_in g_dn1_4 g_dn1_4_b vdrv vssa swdrv
vup1_5 up1_5 0 pwl(0 0 {t0+52*T} 0 {t0+52*T+tr} {vdd} {t0+63.5*T} {vdd} {t0+63.5*T+tr} 0)
rup1_5 up1_5 up1_5_in 1k
xdup1_5 up1_5_in g_up1_5 g_up1_5_b vdrv vssa swdrv
vdn1_5 dn1_5 0 pwl(0 0 {t0+20*T} 0 {t0+20*T+tr} {vdd} {t0+31.5*T} {vdd} {t0+31.5*T+tr} 0)
rdn1_5 dn1_5 dn1_5_in 1k
xddn1_5 dn1_5_in g_dn1_5 g_dn1_5_b vdrv vssa swdrv
vaz az 0 pulse(0 {vdd} {t0+0*T} {tr} {tr} {7*T-tr} {32*T})
raz az az_in 1k
xdaz az_in g_az g_az_b vdrv vssa swdrv
ven en 0 pulse(0 {vdd} {t0+20*T} {tr} {tr} {9*T-tr} {32*T})
ren en en_in 1k
xden en_in g_en g_en_b vdrv vssa swdrv
vamp amp 0 pulse(0 {vdd} {t0+21*T} {tr} {tr} {8*T-tr} {32*T})
ramp amp amp_in 1k
xdamp amp_in g_amp g_amp_b vdrv vssa swdrv
vcs2 cs2 0 pwl(0 0 {t0+42*T} 0 {t0+42*T+tr} {vdd} {t0+43*T} {vdd} {t0+43*T+tr} 0)
rcs2 cs2 cs2_in 1k
xdcs2 cs2_in g_cs2 g_cs2_b vdrv vssa swdrv
vcs1a cs1a 0 0
rcs1a cs1a cs1a_in 1k
xdcs1a cs1a_in g_cs1a g_cs1a_b vdrv vssa swdrv
vcs1b cs1b 0 0
rcs1b cs1b cs1b_in 1k
xdcs1b cs1b_in g_cs1b g_cs1b_b vdrv vssa swdrv
vfb1a fb1a 0 pwl(0 0 {t0+8*T} 0 {t0+8*T+tr} {vdd} {t0+29*T} {vdd} {t0+29*T+tr} 0)
rfb1a fb1a fb1a_in 1k
xdfb1a fb1a_in g_fb1a g_fb1a_b vdrv vssa swdrv
vfb1b fb1b 0 pwl(0 0 {t0+40*T} 0 {t0+40*T+tr} {vdd} {t0+61*T} {vdd} {t0+61*T+tr} 0)
rfb1b fb1b fb1b_in 1k
xdfb1b fb1b_in g_fb1b g_fb1b_b vdrv vssa swdrv
vrst2 rst2 0 pwl(0 {vdd} {t0+1*T} {vdd} {t0+1*T+tr} 0 {t0+29.5*T} 0
+ {t0+29.5*T+tr} {vdd} {t0+32*T} {vdd} {t0+32*T+tr} 0 {t0+61.5*T} 0 {t0+61.5*T+tr} {vdd} {t0+64*T}
+ {vdd} {t0+64*T+tr} 0)
rrst2 rst2 rst2_in 1k
xdrst2 rst2_in g_rst2 g_rst2_b vdrv vssa swdrv
vrst1a rst1a 0 pwl(0 {vdd} {t0+1*T} {vdd} {t0+1*T+tr} 0 {t0+29.5*T} 0
+ {t0+29.5*T+tr} {vdd} {t0+32*T} {vdd} {t0+32*T+tr} 0)
rrst1a rst1a rst1a_in 1k
xdrst1a rst1a_in g_rst1a g_rst1a_b vdrv vssa swdrv
vrst1b rst1b 0 pwl(0 {vdd} {t0+1*T} {vdd} {t0+1*T+tr} 0 {t0+61.5*T} 0
+ {t0+61.5*T+tr} {vdd} {t0+64*T} {vdd} {t0+64*T+tr} 0)
rrst1b rst1b rst1b_in 1k
xdrst1b rst1b_in g_rst1b g_rst1b_b vdrv vssa swdrv
vsmp2 smp2 0 pulse(0 {vdd} {t0+21*T} {tr} {tr} {8*T-tr} {32*T})
rsmp2 smp2 smp2_in 1k
xdsmp2 smp2_in g_smp2 g_smp2_b vdrv vssa swdrv m=2
vtsmp2 tsmp2 0 pwl(0 {vdd} {t0+1.5*T} {vdd} {t0+1.5*T+tr} 0 {t0+21*T} 0 {t0+21*T+tr} {vdd} {t0+27.5*T}
+ {vdd} {t0+27.5*T+tr} 0 {t0+53*T} 0 {t0+53*T+tr} {vdd} {t0+59.5*T} {vdd} {t0+59.5*T+tr} 0)
rtsmp2 tsmp2 tsmp2_in 1k
xdtsmp2 tsmp2_in g_tsmp2 g_tsmp2_b vdrv vssa swdrv
vcmp2 cmp2 0 pwl(0 0 {t0+0*T} 0 {t0+0*T+tr} {vdd} {t0+1*T} {vdd} {t0+1*T+tr} 0 {t0+2*T} 0
+ {t0+2*T+tr} {vdd} {t0+3*T} {vdd} {t0+3*T+tr} 0 {t0+4*T} 0 {t0+4*T+tr} {vdd} {t0+5*T} {vdd}
+ {t0+5*T+tr} 0 {t0+6*T} 0 {t0+6*T+tr} {vdd} {t0+7*T} {vdd} {t0+7*T+tr} 0 {t0+8*T} 0 {t0+8*T+tr}
+ {vdd} {t0+9*T} {vdd} {t0+9*T+tr} 0 {t0+30*T} 0 {t0+30*T+tr} {vdd} {t0+31*T} {vdd} {t0+31*T+tr} 0
+ {t0+32*T} 0 {t0+32*T+tr} {vdd} {t0+33*T} {vdd} {t0+33*T+tr} 0 {t0+34*T} 0 {t0+34*T+tr} {vdd}
+ {t0+35*T} {vdd} {t0+35*T+tr} 0 {t0+36*T} 0 {t0+36*T+tr} {vdd} {t0+37*T} {vdd} {t0+37*T+tr} 0
+ {t0+38*T} 0 {t0+38*T+tr} {vdd} {t0+39*T} {vdd} {t0+39*T+tr} 0 {t0+40*T} 0 {t0+40*T+tr} {vdd}
+ {t0+41*T} {vdd} {t0+41*T+tr} 0 {t0+62*T} 0 {t0+62*T+tr} {vdd} {t0+63*T} {vdd} {t0+63*T+tr} 0)
rcmp2 cmp2 cmp2_in 1k
xdcmp2 cmp2_in g_cmp2 g_cmp2_b vdrv vssa swdrv
vcm2_0 cm2_0 0 pwl(0 0 {t0+19.5*T} 0 {t0+19.5*T+tr} {vdd} {t0+20.5*T} {vdd} {t0+20.5*T+tr} 0
+ {t0+29.5*T} 0 {t0+29.5*T+tr} {vdd} {t0+30.5*T} {vdd} {t0+30.5*T+tr} 0 {t0+51.5*T} 0 {t0+51.5*T+tr}
+ {vdd} {t0+52.5*T} {vdd} {t0+52.5*T+tr} 0)
rcm2_0 cm2_0 cm2_0_in 1k
xdcm2_0 cm2_0_in g_cm2_0 g_cm2_0_b vdrv vssa swdrv
vup2_0 up2_0 0 pwl(0 0 {t0+0*T} 0 {t0+0*T+tr} {vdd} {t0+19*T} {vdd} {t0+19*T+tr} 0 {t0+31*T} 0
+ {t0+31*T+tr} {vdd} {t0+51*T} {vdd} {t0+51*T+tr} 0)
rup2_0 up2_0 up2_0_in 1k
xdup2_0 up2_0_in g_up2_0 g_up2_0_b vdrv vssa swdrv
vdn2_0 dn2_0 0 pwl(0 0)
rdn2_0 dn2_0 dn2_0_in 1k
xddn2_0 dn2_0_in g_dn2_0 g_dn2_0_b vdrv vssa swdrv
vcm2_1 cm2_1 0 pwl(0 0 {t0+0*T} 0 {t0+0*T+tr} {vdd} {t0+0.5*T} {vdd} {t0+0.5*T+tr} 0 {t0+19.5*T} 0
+ {t0+19.5*T+tr} {vdd} {t0+20.5*T} {vdd} {t0+20.5*T+tr} 0 {t0+29.5*T} 0 {t0+29.5*T+tr} {vdd}
+ {t0+32.5*T} {vdd} {t0+32.5*T+tr} 0 {t0+51.5*T} 0 {t0+51.5*T+tr} {vdd} {t0+52.5*T} {vdd}
+ {t0+52.5*T+tr} 0)
rcm2_1 cm2_1 cm2_1_in 1k
xdcm2_1 cm2_1_in g_cm2_1 g_cm2_1_b vdrv vssa swdrv
vup2_1 up2_1 0 pwl(0 0 {t0+33*T} 0 {t0+33*T+tr} {vdd} {t0+51*T} {vdd} {t0+51*T+tr} 0)
rup2_1 up2_1 up2_1_in 1k
xdup2_1 up2_1_in g_up2_1 g_up2_1_b vdrv vssa swdrv
vdn2_1 dn2_1 0 pwl(0 0 {t0+1*T} 0 {t0+1*T+tr} {vdd} {t0+19*T} {vdd} {t0+19*T+tr} 0)
rdn2_1 dn2_1 dn2_1_in 1k
xddn2_1 dn2_1_in g_dn2_1 g_dn2_1_b vdrv vssa swdrv
vcm2_2 cm2_2 0 pwl(0 0 {t0+0*T} 0 {t0+0*T+tr} {vdd} {t0+2.5*T} {vdd} {t0+2.5*T+tr} 0 {t0+19.5*T} 0
+ {t0+19.5*T+tr} {vdd} {t0+20.5*T} {vdd} {t0+20.5*T+tr} 0 {t0+29.5*T} 0 {t0+29.5*T+tr} {vdd}
+ {t0+34.5*T} {vdd} {t0+34.5*T+tr} 0 {t0+51.5*T} 0 {t0+51.5*T+tr} {vdd} {t0+52.5*T} {vdd}
+ {t0+52.5*T+tr} 0)
rcm2_2 cm2_2 cm2_2_in 1k
xdcm2_2 cm2_2_in g_cm2_2 g_cm2_2_b vdrv vssa swdrv
vup2_2 up2_2 0 pwl(0 0 {t0+3*T} 0 {t0+3*T+tr} {vdd} {t0+19*T} {vdd} {t0+19*T+tr} 0)
rup2_2 up2_2 up2_2_in 1k
xdup2_2 up2_2_in g_up2_2 g_up2_2_b vdrv vssa swdrv
vdn2_2 dn2_2 0 pwl(0 0 {t0+35*T} 0 {t0+35*T+tr} {vdd} {t0+51*T} {vdd} {t0+51*T+tr} 0)
rdn2_2 dn2_2 dn2_2_in 1k
xddn2_2 dn2_2_in g_dn2_2 g_dn2_2_b vdrv vssa swdrv
vcm2_3 cm2_3 0 pwl(0 0 {t0+0*T} 0 {t0+0*T+tr} {vdd} {t0+4.5*T} {vdd} {t0+4.5*T+tr} 0 {t0+19.5*T} 0
+ {t0+19.5*T+tr} {vdd} {t0+20.5*T} {vdd} {t0+20.5*T+tr} 0 {t0+29.5*T} 0 {t0+29.5*T+tr} {vdd}
+ {t0+36.5*T} {vdd} {t0+36.5*T+tr} 0 {t0+51.5*T} 0 {t0+51.5*T+tr} {vdd} {t0+52.5*T} {vdd}
+ {t0+52.5*T+tr} 0)
rcm2_3 cm2_3 cm2_3_in 1k
xdcm2_3 cm2_3_in g_cm2_3 g_cm2_3_b vdrv vssa swdrv
vup2_3 up2_3 0 pwl(0 0)
rup2_3 up2_3 up2_3_in 1k
xdup2_3 up2_3_in g_up2_3 g_up2_3_b vdrv vssa swdrv
vdn2_3 dn2_3 0 pwl(0 0 {t0+5*T} 0 {t0+5*T+tr} {vdd} {t0+19*T} {vdd} {t0+19*T+tr} 0 {t0+37*T} 0
+ {t0+37*T+tr} {vdd} {t0+51*T} {vdd} {t0+51*T+tr} 0)
rdn2_3 dn2_3 dn2_3_in 1k
xddn2_3 dn2_3_in g_dn2_3 g_dn2_3_b vdrv vssa swdrv
vcm2_4 cm2_4 0 pwl(0 0 {t0+0*T} 0 {t0+0*T+tr} {vdd} {t0+6.5*T} {vdd} {t0+6.5*T+tr} 0 {t0+19.5*T} 0
+ {t0+19.5*T+tr} {vdd} {t0+20.5*T} {vdd} {t0+20.5*T+tr} 0 {t0+29.5*T} 0 {t0+29.5*T+tr} {vdd}
+ {t0+38.5*T} {vdd} {t0+38.5*T+tr} 0 {t0+51.5*T} 0 {t0+51.5*T+tr} {vdd} {t0+52.5*T} {vdd}
+ {t0+52.5*T+tr} 0)
rcm2_4 cm2_4 cm2_4_in 1k
xdcm2_4 cm2_4_in g_cm2_4 g_cm2_4_b vdrv vssa swdrv
vup2_4 up2_4 0 pwl(0 0 {t0+7*T} 0 {t0+7*T+tr} {vdd} {t0+19*T} {vdd} {t0+19*T+tr} 0 {t0+39*T} 0
+ {t0+39*T+tr} {vdd} {t0+51*T} {vdd} {t0+51*T+tr} 0)
rup2_4 up2_4 up2_4_in 1k
xdup2_4 up2_4_in g_up2_4 g_up2_4_b vdrv vssa swdrv
vdn2_4 dn2_4 0 pwl(0 0)
rdn2_4 dn2_4 dn2_4_in 1k
xddn2_4 dn2_4_in g_dn2_4 g_dn2_4_b vdrv vssa swdrv
vcm2_5 cm2_5 0 pwl(0 0 {t0+0*T} 0 {t0+0*T+tr} {vdd} {t0+8.5*T} {vdd} {t0+8.5*T+tr} 0 {t0+19.5*T} 0
+ {t0+19.5*T+tr} {vdd} {t0+20.5*T} {vdd} {t0+20.5*T+tr} 0 {t0+29.5*T} 0 {t0+29.5*T+tr} {vdd}
+ {t0+40.5*T} {vdd} {t0+40.5*T+tr} 0 {t0+51.5*T} 0 {t0+51.5*T+tr} {vdd} {t0+52.5*T} {vdd}
+ {t0+52.5*T+tr} 0)
rcm2_5 cm2_5 cm2_5_in 1k
xdcm2_5 cm2_5_in g_cm2_5 g_cm2_5_b vdrv vssa swdrv
vup2_5 up2_5 0 pwl(0 0 {t0+41*T} 0 {t0+41*T+tr} {vdd} {t0+51*T} {vdd} {t0+51*T+tr} 0)
rup2_5 up2_5 up2_5_in 1k
xdup2_5 up2_5_in g_up2_5 g_up2_5_b vdrv vssa swdrv
vdn2_5 dn2_5 0 pwl(0 0 {t0+9*T} 0 {t0+9*T+tr} {vdd} {t0+19*T} {vdd} {t0+19*T+tr} 0)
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
xc2p t2p outp vrefp vrefn vcm g_smp2 g_smp2_b g_tsmp2 g_tsmp2_b g_up2_0_b g_up2_1_b g_up2_2_b
+ g_up2_3_b g_up2_4_b g_up2_5_b g_dn2_0 g_dn2_1 g_dn2_2 g_dn2_3 g_dn2_4 g_dn2_5 g_cm2_0 g_cm2_1
+ g_cm2_2 g_cm2_3 g_cm2_4 g_cm2_5 g_cm2_0_b g_cm2_1_b g_cm2_2_b g_cm2_3_b g_cm2_4_b g_cm2_5_b vdda
+ vssa cdac2
xc2n t2n outn vrefp vrefn vcm g_smp2 g_smp2_b g_tsmp2 g_tsmp2_b g_dn2_0_b g_dn2_1_b g_dn2_2_b
+ g_dn2_3_b g_dn2_4_b g_dn2_5_b g_up2_0 g_up2_1 g_up2_2 g_up2_3 g_up2_4 g_up2_5 g_cm2_0 g_cm2_1
+ g_cm2_2 g_cm2_3 g_cm2_4 g_cm2_5 g_cm2_0_b g_cm2_1_b g_cm2_2_b g_cm2_3_b g_cm2_4_b g_cm2_5_b vdda
+ vssa cdac2
xk2 t2n t2p g_cmp2 k2p k2n vdda vssa strongarm2
xl2p k2p l2p l2p_b vdrv vssa swdrv
xl2n k2n l2n l2n_b vdrv vssa swdrv

.control
save v(outp) v(outn)
let tick = 31.25n

* normal start: supplies on from the operating point, phases from 0.5 us
tran 2n 2.41u 0 10n
let points = length(time)
let vd = v(outp) - v(outn)
let iend = floor(points - mean(time ge 0.5u + 61*tick)*points + 0.5)
let v_normal = vd[iend]

* the same two conversions after a 10 us ramp of every supply from 0
alterparam ramp=1
reset
tran 2n 12.41u 0 10n
let vd = v(outp) - v(outn)
let t2 = 10.5u + 61*tick
let t1 = t2 - 50n
let err = abs(vd - tran1.v_normal)
let window = (time ge t1)*(time le t2)
let settle_error_mv = vecmax(err*window)*1000
let points = length(time)
let step = time[1,points-1] - time[0,points-2]
let step_end = time[1,points-1]
let window_step_ps = vecmax(step*(step_end gt t1)*(step_end le t2))*1e12
let normal_mv = tran1.v_normal*1000
echo "settle_error_mv = $&settle_error_mv"
echo "window_step_ps = $&window_step_ps"
echo "output of the normal start (mV): $&normal_mv"
.endc
.end
