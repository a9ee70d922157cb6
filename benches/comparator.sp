comparator offset, decision time and energy

* differential input level of each clock cycle, changed in the middle of reset
.param big=50m
.param a1_0=-50m a1_1=0 a1_2=50m a1_3=0 a1_4=0
.param a2_0=-50m a2_1=0 a2_2=50m a2_3=0 a2_4=0
.param cstep=0

* supplies and clock
vsup vdd 0 {vdd}
vss vss 0 0
vclk clk_logic 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
xclk clk_logic clk clk_b vdd vss swdrv m=4
vcm vcm 0 0.9

* stage-1 comparator
v1p s1p vcm pwl(0 {a1_0/2} 45n {a1_0/2} 46n {a1_1/2} 107.5n {a1_1/2} 108.5n {a1_2/2} 170n {a1_2/2}
+ 171n {a1_3/2} 232.5n {a1_3/2} 233.5n {a1_4/2})
v1n s1n vcm pwl(0 {-a1_0/2} 45n {-a1_0/2} 46n {-a1_1/2} 107.5n {-a1_1/2} 108.5n {-a1_2/2} 170n
+ {-a1_2/2} 171n {-a1_3/2} 232.5n {-a1_3/2} 233.5n {-a1_4/2})
vc1 c1p s1p pwl(0 0 40n 0 50n {cstep} 72n {cstep} 82n {2*cstep})
r1p c1p in1p 1k
r1n s1n in1n 1k
vdd1 vdd1 vdd 0
xcmp1 in1p in1n clk out1p out1n vdd1 vss strongarm1
xload1p out1p l1p l1p_b vdd vss swdrv
xload1n out1n l1n l1n_b vdd vss swdrv

* stage-2 comparator
v2p s2p vcm pwl(0 {a2_0/2} 45n {a2_0/2} 46n {a2_1/2} 107.5n {a2_1/2} 108.5n {a2_2/2} 170n {a2_2/2}
+ 171n {a2_3/2} 232.5n {a2_3/2} 233.5n {a2_4/2})
v2n s2n vcm pwl(0 {-a2_0/2} 45n {-a2_0/2} 46n {-a2_1/2} 107.5n {-a2_1/2} 108.5n {-a2_2/2} 170n
+ {-a2_2/2} 171n {-a2_3/2} 232.5n {-a2_3/2} 233.5n {-a2_4/2})
vc2 c2p s2p pwl(0 0 40n 0 50n {cstep} 72n {cstep} 82n {2*cstep})
r2p c2p in2p 1k
r2n s2n in2n 1k
vdd2 vdd2 vdd 0
xcmp2 in2p in2n clk out2p out2n vdd2 vss strongarm2
xload2p out2p l2p l2p_b vdd vss swdrv
xload2n out2n l2n l2n_b vdd vss swdrv

.control
save v(vdd) v(clk) v(out1p) v(out1n) v(out2p) v(out2n) i(vdd1) i(vdd2) i(vc1) i(vc2)

* threshold search, after a 0 (cycle 1) and after a 1 (cycle 3)
let lo1a = -16m
let hi1a = 16m
let lo1b = -16m
let hi1b = 16m
let lo2a = -32m
let hi2a = 32m
let lo2b = -32m
let hi2b = 32m
let failed = 0
let big = 50m
let t1a = 0
let t1b = 0
let t2a = 0
let t2b = 0
let supply = -1
let half = 0
let edge = 0
let k = 0
let delay1 = 0*vector(4) - 1
let delay2 = 0*vector(4) - 1
let energy1 = 0
let energy2 = 0
let ireset1 = 1
let ireset2 = 1
let ievaluate1 = 1
let ievaluate2 = 1
repeat 12
  let m1a = (lo1a + hi1a)/2
  let m1b = (lo1b + hi1b)/2
  let m2a = (lo2a + hi2a)/2
  let m2b = (lo2b + hi2b)/2
  alterparam a1_1 = $&m1a
  alterparam a1_3 = $&m1b
  alterparam a2_1 = $&m2a
  alterparam a2_3 = $&m2b
  reset
  tran 0.05n 250n
  let d1a = -9
  let d1b = -9
  let d2a = -9
  let d2b = -9
  let diff1 = v(out1p) - v(out1n)
  let diff2 = v(out2p) - v(out2n)
  meas tran d1a find diff1 at=123n > /dev/null
  meas tran d1b find diff1 at=248n > /dev/null
  meas tran d2a find diff2 at=123n > /dev/null
  meas tran d2b find diff2 at=248n > /dev/null
  if d1a < -5 | d1b < -5 | d2a < -5 | d2b < -5
    let failed = failed + 1
  end
  if d1a > 0
    let hi1a = m1a
  else
    let lo1a = m1a
  end
  if d1b > 0
    let hi1b = m1b
  else
    let lo1b = m1b
  end
  if d2a > 0
    let hi2a = m2a
  else
    let lo2a = m2a
  end
  if d2b > 0
    let hi2b = m2b
  else
    let lo2b = m2b
  end
  destroy all
end
let t1a = (lo1a + hi1a)/2
let t1b = (lo1b + hi1b)/2
let t2a = (lo2a + hi2a)/2
let t2b = (lo2b + hi2b)/2
if abs(t1a) > 15.9m | abs(t1b) > 15.9m | abs(t2a) > 31.9m | abs(t2b) > 31.9m
  let failed = failed + 1
end

* decisions 1 mV beyond the threshold, alternating
let p1a = t1a + 1m
let p1b = t1b - 1m
let p2a = t2a + 1m
let p2b = t2b - 1m
alterparam a1_1 = $&p1a
alterparam a1_2 = $&p1b
alterparam a1_3 = $&p1a
alterparam a1_4 = $&p1b
alterparam a2_1 = $&p2a
alterparam a2_2 = $&p2b
alterparam a2_3 = $&p2a
alterparam a2_4 = $&p2b
reset
tran 0.05n 312.5n
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply/2
let edge = 60n
let k = 0
repeat 2
  let dp1 = -1
  let dp2 = -1
  let dn1 = -1
  let dn2 = -1
  meas tran dp1 trig v(clk) val=$&half rise=1 td=$&edge targ v(out1p) val=$&half rise=1 td=$&edge > /dev/null
  meas tran dp2 trig v(clk) val=$&half rise=1 td=$&edge targ v(out2p) val=$&half rise=1 td=$&edge > /dev/null
  let delay1[k] = dp1
  let delay2[k] = dp2
  let edge = edge + 62.5n
  meas tran dn1 trig v(clk) val=$&half rise=1 td=$&edge targ v(out1n) val=$&half rise=1 td=$&edge > /dev/null
  meas tran dn2 trig v(clk) val=$&half rise=1 td=$&edge targ v(out2n) val=$&half rise=1 td=$&edge > /dev/null
  let delay1[k+1] = dn1
  let delay2[k+1] = dn2
  let edge = edge + 62.5n
  let k = k + 2
end
let charge1 = 1
let charge2 = 1
meas tran charge1 integ i(vdd1) from=62.5n to=312.5n > /dev/null
meas tran charge2 integ i(vdd2) from=62.5n to=312.5n > /dev/null
if supply < 0 | charge1 > 0 | charge2 > 0 | vecmin(delay1) < 0 | vecmin(delay2) < 0
  let failed = failed + 1
end
if vecmax(delay1) > 31n | vecmax(delay2) > 31n
  let failed = failed + 1
end
let energy1 = -charge1*supply/4
let energy2 = -charge2*supply/4
destroy all

* input capacitance, from a 10 mV ramp in reset and in evaluation, inputs otherwise steady
alterparam cstep = 10m
alterparam a1_0 = $&big
alterparam a1_1 = $&big
alterparam a1_2 = $&big
alterparam a1_3 = $&big
alterparam a1_4 = $&big
alterparam a2_0 = $&big
alterparam a2_1 = $&big
alterparam a2_2 = $&big
alterparam a2_3 = $&big
alterparam a2_4 = $&big
reset
tran 0.05n 100n
meas tran ireset1 avg i(vc1) from=42n to=48n > /dev/null
meas tran ireset2 avg i(vc2) from=42n to=48n > /dev/null
meas tran ievaluate1 avg i(vc1) from=74n to=80n > /dev/null
meas tran ievaluate2 avg i(vc2) from=74n to=80n > /dev/null
if ireset1 > 0 | ireset2 > 0 | ievaluate1 > 0 | ievaluate2 > 0
  let failed = failed + 1
end

* figures
let offset1_mv = 1000*abs(t1a + t1b)/2
let offset2_mv = 1000*abs(t2a + t2b)/2
let hysteresis1_mv = 1000*abs(t1a - t1b)
let hysteresis2_mv = 1000*abs(t2a - t2b)
let decision1_ns = 1e9*vecmax(delay1)
let decision2_ns = 1e9*vecmax(delay2)
let energy1_fj = 1e15*energy1
let energy2_fj = 1e15*energy2
let power_uw = 6e6*(energy1 + energy2)*1e6
let cin1_ff = -1e15*ireset1/1e6
let cin2_ff = -1e15*ireset2/1e6
let cin1_evaluate_ff = -1e15*ievaluate1/1e6
let cin2_evaluate_ff = -1e15*ievaluate2/1e6
echo offset1_mv = $&offset1_mv
echo offset2_mv = $&offset2_mv
echo hysteresis1_mv = $&hysteresis1_mv
echo hysteresis2_mv = $&hysteresis2_mv
echo decision1_ns = $&decision1_ns
echo decision2_ns = $&decision2_ns
echo energy1_fj = $&energy1_fj
echo energy2_fj = $&energy2_fj
echo power_uw = $&power_uw
echo cin1_ff = $&cin1_ff
echo cin2_ff = $&cin2_ff
echo cin1_evaluate_ff = $&cin1_evaluate_ff
echo cin2_evaluate_ff = $&cin2_evaluate_ff
echo failures = $&failed
.endc
.end
