cdac accuracy, settling and reference charge

.param tick=31.25n
.param vd1a=0.31 vd1b=0.29 vd2a=0.143 vd2b=0.127

vsup vdd 0 {vdd}
vss vss 0 0

* references through 10 ohm, one set for each stage
vrefp1 rp1 0 1.3
vrefn1 rn1 0 0.5
vvcm1 rc1 0 0.9
rrefp1 rp1 refp1 10
rrefn1 rn1 refn1 10
rvcm1 rc1 vcm1 10
vrefp2 rp2 0 1.3
vrefn2 rn2 0 0.5
vvcm2 rc2 0 0.9
rrefp2 rp2 refp2 10
rrefn2 rn2 refn2 10
rvcm2 rc2 vcm2 10

* inputs through 500 ohm, changed while both stages hold
vin1p s1p 0 pwl(0 {0.9+vd1a/2} {24*tick} {0.9+vd1a/2} {24*tick+1n} {0.9+vd1b/2})
vin1n s1n 0 pwl(0 {0.9-vd1a/2} {24*tick} {0.9-vd1a/2} {24*tick+1n} {0.9-vd1b/2})
rin1p s1p in1p 500
rin1n s1n in1n 500
vin2p s2p 0 pwl(0 {0.9+vd2a/2} {24*tick} {0.9+vd2a/2} {24*tick+1n} {0.9+vd2b/2})
vin2n s2n 0 pwl(0 {0.9-vd2a/2} {24*tick} {0.9-vd2a/2} {24*tick+1n} {0.9-vd2b/2})
rin2p s2p in2p 500
rin2n s2n in2n 500

* unit capacitor reference, four units in parallel
vunit unit 0 pwl(0 0 {24*tick} 0 {28*tick} 1)
vunit_sense unit_bottom 0 0
xunit1 unit unit_bottom sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xunit2 unit unit_bottom sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xunit3 unit unit_bottom sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xunit4 unit unit_bottom sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

* stage 1
* code +1 -1 +1 +1 -1 +1, sum 48 units, 300 mV
vtsmp1 l_tsmp1 0 pulse(0 {vdd} 0 1n 1n {7.5*tick-1n} {32*tick})
xtsmp1 l_tsmp1 tsmp1 tsmp1_b vdd vss swdrv m=2
vsmp1 l_smp1 0 pulse(0 {vdd} 0 1n 1n {8*tick-1n} {32*tick})
xsmp1 l_smp1 smp1 smp1_b vdd vss swdrv m=4
vcmp1 l_cmp1 0 pwl(0 0 {9*tick} 0 {9*tick+1n} {vdd} {10*tick} {vdd} {10*tick+1n} 0 {11*tick} 0
+ {11*tick+1n} {vdd} {12*tick} {vdd} {12*tick+1n} 0 {13*tick} 0 {13*tick+1n} {vdd} {14*tick} {vdd}
+ {14*tick+1n} 0 {15*tick} 0 {15*tick+1n} {vdd} {16*tick} {vdd} {16*tick+1n} 0 {17*tick} 0
+ {17*tick+1n} {vdd} {18*tick} {vdd} {18*tick+1n} 0 {19*tick} 0 {19*tick+1n} {vdd} {20*tick} {vdd}
+ {20*tick+1n} 0 {32*tick} 0) r=0
xcmp1 l_cmp1 cmp1 cmp1_b vdd vss swdrv m=2
vcm1_0 l_cm1_0 0 pulse(0 {vdd} {8.5*tick} 1n 1n {1*tick-1n} {32*tick})
xcm1_0 l_cm1_0 cm1_0 cm1_0_b vdd vss swdrv
vcm1_1 l_cm1_1 0 pulse(0 {vdd} {8.5*tick} 1n 1n {3*tick-1n} {32*tick})
xcm1_1 l_cm1_1 cm1_1 cm1_1_b vdd vss swdrv
vcm1_2 l_cm1_2 0 pulse(0 {vdd} {8.5*tick} 1n 1n {5*tick-1n} {32*tick})
xcm1_2 l_cm1_2 cm1_2 cm1_2_b vdd vss swdrv
vcm1_3 l_cm1_3 0 pulse(0 {vdd} {8.5*tick} 1n 1n {7*tick-1n} {32*tick})
xcm1_3 l_cm1_3 cm1_3 cm1_3_b vdd vss swdrv
vcm1_4 l_cm1_4 0 pulse(0 {vdd} {8.5*tick} 1n 1n {9*tick-1n} {32*tick})
xcm1_4 l_cm1_4 cm1_4 cm1_4_b vdd vss swdrv
vcm1_5 l_cm1_5 0 pulse(0 {vdd} {8.5*tick} 1n 1n {11*tick-1n} {32*tick})
xcm1_5 l_cm1_5 cm1_5 cm1_5_b vdd vss swdrv
vup1_0 l_up1_0 0 pulse(0 {vdd} {10*tick} 1n 1n {21.5*tick-1n} {32*tick})
xup1_0 l_up1_0 up1_0 up1_0_b vdd vss swdrv
xdn1_0 vss dn1_0 dn1_0_b vdd vss swdrv
vdn1_1 l_dn1_1 0 pulse(0 {vdd} {12*tick} 1n 1n {19.5*tick-1n} {32*tick})
xdn1_1 l_dn1_1 dn1_1 dn1_1_b vdd vss swdrv
xup1_1 vss up1_1 up1_1_b vdd vss swdrv
vup1_2 l_up1_2 0 pulse(0 {vdd} {14*tick} 1n 1n {17.5*tick-1n} {32*tick})
xup1_2 l_up1_2 up1_2 up1_2_b vdd vss swdrv
xdn1_2 vss dn1_2 dn1_2_b vdd vss swdrv
vup1_3 l_up1_3 0 pulse(0 {vdd} {16*tick} 1n 1n {15.5*tick-1n} {32*tick})
xup1_3 l_up1_3 up1_3 up1_3_b vdd vss swdrv
xdn1_3 vss dn1_3 dn1_3_b vdd vss swdrv
vdn1_4 l_dn1_4 0 pulse(0 {vdd} {18*tick} 1n 1n {13.5*tick-1n} {32*tick})
xdn1_4 l_dn1_4 dn1_4 dn1_4_b vdd vss swdrv
xup1_4 vss up1_4 up1_4_b vdd vss swdrv
vup1_5 l_up1_5 0 pulse(0 {vdd} {20*tick} 1n 1n {11.5*tick-1n} {32*tick})
xup1_5 l_up1_5 up1_5 up1_5_b vdd vss swdrv
xdn1_5 vss dn1_5 dn1_5_b vdd vss swdrv
xdac1p top1p in1p refp1 refn1 vcm1 smp1 smp1_b tsmp1 tsmp1_b up1_0_b up1_1_b up1_2_b up1_3_b up1_4_b
+ up1_5_b dn1_0 dn1_1 dn1_2 dn1_3 dn1_4 dn1_5 cm1_0 cm1_1 cm1_2 cm1_3 cm1_4 cm1_5 cm1_0_b cm1_1_b
+ cm1_2_b cm1_3_b cm1_4_b cm1_5_b vdd vss cdac1
xdac1n top1n in1n refp1 refn1 vcm1 smp1 smp1_b tsmp1 tsmp1_b dn1_0_b dn1_1_b dn1_2_b dn1_3_b dn1_4_b
+ dn1_5_b up1_0 up1_1 up1_2 up1_3 up1_4 up1_5 cm1_0 cm1_1 cm1_2 cm1_3 cm1_4 cm1_5 cm1_0_b cm1_1_b
+ cm1_2_b cm1_3_b cm1_4_b cm1_5_b vdd vss cdac1
xcomparator1 top1n top1p cmp1 out1p out1n vdd vss strongarm1
xload1p out1p load1p load1p_b vdd vss swdrv
xload1n out1n load1n load1n_b vdd vss swdrv

* stage 2, ticks counted from the start of its sampling
* code +1 -1 -1 +1 +1 -1, sum 13 units, 135 mV
vtsmp2 l_tsmp2 0 pulse(0 {vdd} 0 1n 1n {7.5*tick-1n} {32*tick})
xtsmp2 l_tsmp2 tsmp2 tsmp2_b vdd vss swdrv m=2
vsmp2 l_smp2 0 pulse(0 {vdd} 0 1n 1n {8*tick-1n} {32*tick})
xsmp2 l_smp2 smp2 smp2_b vdd vss swdrv m=4
vcmp2 l_cmp2 0 pwl(0 0 {9*tick} 0 {9*tick+1n} {vdd} {10*tick} {vdd} {10*tick+1n} 0 {11*tick} 0
+ {11*tick+1n} {vdd} {12*tick} {vdd} {12*tick+1n} 0 {13*tick} 0 {13*tick+1n} {vdd} {14*tick} {vdd}
+ {14*tick+1n} 0 {15*tick} 0 {15*tick+1n} {vdd} {16*tick} {vdd} {16*tick+1n} 0 {17*tick} 0
+ {17*tick+1n} {vdd} {18*tick} {vdd} {18*tick+1n} 0 {19*tick} 0 {19*tick+1n} {vdd} {20*tick} {vdd}
+ {20*tick+1n} 0 {32*tick} 0) r=0
xcmp2 l_cmp2 cmp2 cmp2_b vdd vss swdrv m=2
vcm2_0 l_cm2_0 0 pwl(0 0 {8.5*tick} 0 {8.5*tick+1n} {vdd} {9.5*tick} {vdd} {9.5*tick+1n} 0
+ {30.5*tick} 0 {30.5*tick+1n} {vdd} {31.5*tick} {vdd} {31.5*tick+1n} 0 {32*tick} 0) r=0
xcm2_0 l_cm2_0 cm2_0 cm2_0_b vdd vss swdrv
vcm2_1 l_cm2_1 0 pwl(0 0 {8.5*tick} 0 {8.5*tick+1n} {vdd} {11.5*tick} {vdd} {11.5*tick+1n} 0
+ {30.5*tick} 0 {30.5*tick+1n} {vdd} {31.5*tick} {vdd} {31.5*tick+1n} 0 {32*tick} 0) r=0
xcm2_1 l_cm2_1 cm2_1 cm2_1_b vdd vss swdrv
vcm2_2 l_cm2_2 0 pwl(0 0 {8.5*tick} 0 {8.5*tick+1n} {vdd} {13.5*tick} {vdd} {13.5*tick+1n} 0
+ {30.5*tick} 0 {30.5*tick+1n} {vdd} {31.5*tick} {vdd} {31.5*tick+1n} 0 {32*tick} 0) r=0
xcm2_2 l_cm2_2 cm2_2 cm2_2_b vdd vss swdrv
vcm2_3 l_cm2_3 0 pwl(0 0 {8.5*tick} 0 {8.5*tick+1n} {vdd} {15.5*tick} {vdd} {15.5*tick+1n} 0
+ {30.5*tick} 0 {30.5*tick+1n} {vdd} {31.5*tick} {vdd} {31.5*tick+1n} 0 {32*tick} 0) r=0
xcm2_3 l_cm2_3 cm2_3 cm2_3_b vdd vss swdrv
vcm2_4 l_cm2_4 0 pwl(0 0 {8.5*tick} 0 {8.5*tick+1n} {vdd} {17.5*tick} {vdd} {17.5*tick+1n} 0
+ {30.5*tick} 0 {30.5*tick+1n} {vdd} {31.5*tick} {vdd} {31.5*tick+1n} 0 {32*tick} 0) r=0
xcm2_4 l_cm2_4 cm2_4 cm2_4_b vdd vss swdrv
vcm2_5 l_cm2_5 0 pwl(0 0 {8.5*tick} 0 {8.5*tick+1n} {vdd} {19.5*tick} {vdd} {19.5*tick+1n} 0
+ {30.5*tick} 0 {30.5*tick+1n} {vdd} {31.5*tick} {vdd} {31.5*tick+1n} 0 {32*tick} 0) r=0
xcm2_5 l_cm2_5 cm2_5 cm2_5_b vdd vss swdrv
vup2_0 l_up2_0 0 pulse(0 {vdd} {10*tick} 1n 1n {20*tick-1n} {32*tick})
xup2_0 l_up2_0 up2_0 up2_0_b vdd vss swdrv
xdn2_0 vss dn2_0 dn2_0_b vdd vss swdrv
vdn2_1 l_dn2_1 0 pulse(0 {vdd} {12*tick} 1n 1n {18*tick-1n} {32*tick})
xdn2_1 l_dn2_1 dn2_1 dn2_1_b vdd vss swdrv
xup2_1 vss up2_1 up2_1_b vdd vss swdrv
vdn2_2 l_dn2_2 0 pulse(0 {vdd} {14*tick} 1n 1n {16*tick-1n} {32*tick})
xdn2_2 l_dn2_2 dn2_2 dn2_2_b vdd vss swdrv
xup2_2 vss up2_2 up2_2_b vdd vss swdrv
vup2_3 l_up2_3 0 pulse(0 {vdd} {16*tick} 1n 1n {14*tick-1n} {32*tick})
xup2_3 l_up2_3 up2_3 up2_3_b vdd vss swdrv
xdn2_3 vss dn2_3 dn2_3_b vdd vss swdrv
vup2_4 l_up2_4 0 pulse(0 {vdd} {18*tick} 1n 1n {12*tick-1n} {32*tick})
xup2_4 l_up2_4 up2_4 up2_4_b vdd vss swdrv
xdn2_4 vss dn2_4 dn2_4_b vdd vss swdrv
vdn2_5 l_dn2_5 0 pulse(0 {vdd} {20*tick} 1n 1n {10*tick-1n} {32*tick})
xdn2_5 l_dn2_5 dn2_5 dn2_5_b vdd vss swdrv
xup2_5 vss up2_5 up2_5_b vdd vss swdrv
xdac2p top2p in2p refp2 refn2 vcm2 smp2 smp2_b tsmp2 tsmp2_b up2_0_b up2_1_b up2_2_b up2_3_b up2_4_b
+ up2_5_b dn2_0 dn2_1 dn2_2 dn2_3 dn2_4 dn2_5 cm2_0 cm2_1 cm2_2 cm2_3 cm2_4 cm2_5 cm2_0_b cm2_1_b
+ cm2_2_b cm2_3_b cm2_4_b cm2_5_b vdd vss cdac2
xdac2n top2n in2n refp2 refn2 vcm2 smp2 smp2_b tsmp2 tsmp2_b dn2_0_b dn2_1_b dn2_2_b dn2_3_b dn2_4_b
+ dn2_5_b up2_0 up2_1 up2_2 up2_3 up2_4 up2_5 cm2_0 cm2_1 cm2_2 cm2_3 cm2_4 cm2_5 cm2_0_b cm2_1_b
+ cm2_2_b cm2_3_b cm2_4_b cm2_5_b vdd vss cdac2
xcomparator2 top2n top2p cmp2 out2p out2n vdd vss strongarm2
xload2p out2p load2p load2p_b vdd vss swdrv
xload2n out2n load2n load2n_b vdd vss swdrv

.control
save v(top1p) v(top1n) v(top2p) v(top2n) v(xdac1p.bottom0) v(out1p) v(out1n) v(out2p) v(out2n)
+ i(vrefp1) i(vrefn1) i(vvcm1) i(vrefp2) i(vrefn2) i(vvcm2) i(vunit_sense)
let tick = 31.25n
compose weights1 values 52 32 20 12 8 4
compose code1 values 1 (-1) 1 1 (-1) 1
compose weights2 values 32 16 8 4 2 1
compose code2 values 1 (-1) (-1) 1 1 (-1)
let vd1 = vector(2)
let vd1[0] = 0.31
let vd1[1] = 0.29
let vd2 = vector(2)
let vd2[0] = 0.143
let vd2[1] = 0.127
let lsb10 = 1.6/1024
let failed = 0
let decision_errors = 0
let top1 = vector(2)
let top2 = vector(2)
let c = 0
let k = 0
let at = 0
let sum = 0
let expected = 0
let residue = 0
let taken = 0
let final = 0
let settle = -1
let from = 0
let to = 0
let bound = 0
let iunit = 0
let level1 = 9
let level2 = 9
let qrefp1 = 0
let qrefn1 = 0
let qvcm1 = 0
let qrefp2 = 0
let qrefn2 = 0
let qvcm2 = 0
* the step is capped at 1 ns, not at a fine print step, since every edge is a breakpoint and the
* truncation error sets the step there: 35 s of CPU in place of 282 s at tt, cdac2_parasitic_pct
* moved by 0.1 % and the decisions not at all
tran 0.1n 1.6875u 0 1n

* top-plate differentials at the end of each conversion
let diff1 = v(top1p) - v(top1n)
let diff2 = v(top2p) - v(top2n)
let decided1 = v(out1p) - v(out1n)
let decided2 = v(out2p) - v(out2n)
let c = 0
repeat 2
  let at = (32*c + 21)*tick
  let level1 = 9
  let level2 = 9
  meas tran level1 find diff1 at=$&at > /dev/null
  meas tran level2 find diff2 at=$&at > /dev/null
  let top1[c] = level1
  let top2[c] = level2
  let c = c + 1
end
if abs(top1[0]) > 5 | abs(top1[1]) > 5 | abs(top2[0]) > 5 | abs(top2[1]) > 5
  let failed = failed + 1
end

* comparator decisions against the bits applied so far, where the residue is clear of the offset
let c = 0
repeat 2
  let k = 0
  let sum = 0
  repeat 6
    let at = (32*c + 11 + 2*k)*tick - 1n
    let taken = 0
    meas tran taken find decided1 at=$&at > /dev/null
    let residue = vd1[c] - 0.8*sum/128
    let expected = residue gt 0
    if (abs(residue) gt 10m & abs((taken gt 0) - expected) gt 0) | abs(taken) lt 0.1
      let decision_errors = decision_errors + 1
    end
    let sum = sum + code1[k]*weights1[k]
    let k = k + 1
  end
  let k = 0
  let sum = 0
  repeat 6
    let at = (32*c + 11 + 2*k)*tick - 1n
    let taken = 0
    meas tran taken find decided2 at=$&at > /dev/null
    let residue = vd2[c] - 0.8*sum/77
    let expected = residue gt 0
    if (abs(residue) gt 25m & abs((taken gt 0) - expected) gt 0) | abs(taken) lt 0.1
      let decision_errors = decision_errors + 1
    end
    let sum = sum + code2[k]*weights2[k]
    let k = k + 1
  end
  let c = c + 1
end

* settling of the largest bit, p half, first conversion, until the comparator fires
let at = 11*tick - 0.5n
let final = 9
meas tran final find v(xdac1p.bottom0) at=$&at > /dev/null
let error0 = abs(v(xdac1p.bottom0) - final)
let from = 10*tick
let bound = 0.1*lsb10
meas tran settle when error0=$&bound cross=last from=$&from to=$&at > /dev/null

* unit capacitor and reference charge of the first conversion
let from = 25*tick
let to = 27*tick
meas tran iunit avg i(vunit_sense) from=$&from to=$&to > /dev/null
let to = 32*tick
meas tran qrefp1 integ i(vrefp1) from=0 to=$&to > /dev/null
meas tran qrefn1 integ i(vrefn1) from=0 to=$&to > /dev/null
meas tran qvcm1 integ i(vvcm1) from=0 to=$&to > /dev/null
meas tran qrefp2 integ i(vrefp2) from=0 to=$&to > /dev/null
meas tran qrefn2 integ i(vrefn2) from=0 to=$&to > /dev/null
meas tran qvcm2 integ i(vvcm2) from=0 to=$&to > /dev/null
if settle < 0 | final > 5 | iunit <= 0 | qrefp1 >= 0 | qrefp2 >= 0
  let failed = failed + 1
end

* figures, with the attenuation taken from the two inputs
let unit = iunit/(1/(4*tick))/4
let attenuation1 = -(top1[0] - top1[1])/(vd1[0] - vd1[1])
let attenuation2 = -(top2[0] - top2[1])/(vd2[0] - vd2[1])
let error1 = vecmax(abs(-top1/attenuation1 - (vd1 - 0.3)))
let error2 = vecmax(abs(-top2/attenuation2 - (vd2 - 0.8*13/77)))
let cdac1_error_lsb = error1/lsb10
let cdac1_settle_ns = 1e9*(settle - 10*tick)
let cdac1_parasitic_ff = 1e15*128*unit*(1/attenuation1 - 1)
let cdac2_error_uv = 1e6*error2
let cdac2_parasitic_ff = 1e15*77*unit*(1/attenuation2 - 1)
let cdac2_parasitic_pct = 100*(1/attenuation2 - 1)
let reference1_power_uw = -1e6*(1.3*qrefp1 + 0.5*qrefn1 + 0.9*qvcm1)/(32*tick)
let reference2_power_uw = -1e6*(1.3*qrefp2 + 0.5*qrefn2 + 0.9*qvcm2)/(32*tick)
let refp1_charge_fc = 1e15*abs(qrefp1)
let refn1_charge_fc = 1e15*abs(qrefn1)
let unit_ff = 1e15*unit
echo cdac1_error_lsb = $&cdac1_error_lsb
echo cdac1_settle_ns = $&cdac1_settle_ns
echo cdac1_parasitic_ff = $&cdac1_parasitic_ff
echo cdac2_error_uv = $&cdac2_error_uv
echo cdac2_parasitic_ff = $&cdac2_parasitic_ff
echo cdac2_parasitic_pct = $&cdac2_parasitic_pct
echo refp1_charge_fc = $&refp1_charge_fc
echo refn1_charge_fc = $&refn1_charge_fc
echo reference1_power_uw = $&reference1_power_uw
echo reference2_power_uw = $&reference2_power_uw
echo unit_ff = $&unit_ff
echo decision_errors = $&decision_errors
echo failures = $&failed
.endc
.end
