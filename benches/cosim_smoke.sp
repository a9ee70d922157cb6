rigshape conversion control through d_cosim and its bridges

.param vdd=1.8 tick=31.25n

* logic and bridges, delay standing for the clock-to-output time of the flops
.model control_logic d_cosim simulation="ivlng" delay=300p
+ sim_args=["build/rtl/control_cosim.vvp" "+gain_coefficient=851" "+conversions+build/cosim_smoke.conversions"]
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p

* clock, reset and comparator answers
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n {tick/2 - 1n} {tick})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_source rst_n 1k
vcmp1 cmp1_source 0 {vdd}
rcmp1 cmp1_source cmp1 1k
vcmp2 cmp2_source 0 0
rcmp2 cmp2_source cmp2 1k

ainputs [clk rst_n cmp1 cmp2] [d_clk d_rst_n d_cmp1 d_cmp2] logic_in
alogic [d_clk d_rst_n d_cmp1 d_cmp2]
+ [
+ d_smp1 d_tsmp1 d_cmp1_clk d_up1_0 d_up1_1 d_up1_2 d_up1_3 d_up1_4
+ d_up1_5 d_dn1_0 d_dn1_1 d_dn1_2 d_dn1_3 d_dn1_4 d_dn1_5 d_cm1_0
+ d_cm1_1 d_cm1_2 d_cm1_3 d_cm1_4 d_cm1_5 d_smp2 d_tsmp2 d_cmp2_clk
+ d_up2_0 d_up2_1 d_up2_2 d_up2_3 d_up2_4 d_up2_5 d_dn2_0 d_dn2_1
+ d_dn2_2 d_dn2_3 d_dn2_4 d_dn2_5 d_cm2_0 d_cm2_1 d_cm2_2 d_cm2_3
+ d_cm2_4 d_cm2_5 d_az d_en d_amp d_cs2 d_cs1a d_cs1b
+ d_fb1a d_fb1b d_rst2 d_rst1a d_rst1b
+ ] control_logic
alines
+ [
+ d_smp1 d_tsmp1 d_cmp1_clk d_up1_0 d_up1_1 d_up1_2 d_up1_3 d_up1_4
+ d_up1_5 d_dn1_0 d_dn1_1 d_dn1_2 d_dn1_3 d_dn1_4 d_dn1_5 d_cm1_0
+ d_cm1_1 d_cm1_2 d_cm1_3 d_cm1_4 d_cm1_5 d_smp2 d_tsmp2 d_cmp2_clk
+ d_up2_0 d_up2_1 d_up2_2 d_up2_3 d_up2_4 d_up2_5 d_dn2_0 d_dn2_1
+ d_dn2_2 d_dn2_3 d_dn2_4 d_dn2_5 d_cm2_0 d_cm2_1 d_cm2_2 d_cm2_3
+ d_cm2_4 d_cm2_5 d_az d_en d_amp d_cs2 d_cs1a d_cs1b
+ d_fb1a d_fb1b d_rst2 d_rst1a d_rst1b
+ ]
+ [
+ smp1_logic tsmp1_logic cmp1_clk_logic up1_0_logic up1_1_logic up1_2_logic
+ up1_3_logic up1_4_logic up1_5_logic dn1_0_logic dn1_1_logic dn1_2_logic
+ dn1_3_logic dn1_4_logic dn1_5_logic cm1_0_logic cm1_1_logic cm1_2_logic
+ cm1_3_logic cm1_4_logic cm1_5_logic smp2_logic tsmp2_logic cmp2_clk_logic
+ up2_0_logic up2_1_logic up2_2_logic up2_3_logic up2_4_logic up2_5_logic
+ dn2_0_logic dn2_1_logic dn2_2_logic dn2_3_logic dn2_4_logic dn2_5_logic
+ cm2_0_logic cm2_1_logic cm2_2_logic cm2_3_logic cm2_4_logic cm2_5_logic
+ az_logic en_logic amp_logic cs2_logic cs1a_logic cs1b_logic
+ fb1a_logic fb1b_logic rst2_logic rst1a_logic rst1b_logic
+ ] logic_out

* driver resistance of the logic outputs
* Converter decks keep these resistors, because a bridge output straight onto a swdrv
* gate ends the transient with a timestep too small.
rsmp1 smp1_logic smp1_in 1k
rtsmp1 tsmp1_logic tsmp1_in 1k
rcmp1_clk cmp1_clk_logic cmp1_clk_in 1k
rup1_0 up1_0_logic up1_0_in 1k
rup1_1 up1_1_logic up1_1_in 1k
rup1_2 up1_2_logic up1_2_in 1k
rup1_3 up1_3_logic up1_3_in 1k
rup1_4 up1_4_logic up1_4_in 1k
rup1_5 up1_5_logic up1_5_in 1k
rdn1_0 dn1_0_logic dn1_0_in 1k
rdn1_1 dn1_1_logic dn1_1_in 1k
rdn1_2 dn1_2_logic dn1_2_in 1k
rdn1_3 dn1_3_logic dn1_3_in 1k
rdn1_4 dn1_4_logic dn1_4_in 1k
rdn1_5 dn1_5_logic dn1_5_in 1k
rcm1_0 cm1_0_logic cm1_0_in 1k
rcm1_1 cm1_1_logic cm1_1_in 1k
rcm1_2 cm1_2_logic cm1_2_in 1k
rcm1_3 cm1_3_logic cm1_3_in 1k
rcm1_4 cm1_4_logic cm1_4_in 1k
rcm1_5 cm1_5_logic cm1_5_in 1k
rsmp2 smp2_logic smp2_in 1k
rtsmp2 tsmp2_logic tsmp2_in 1k
rcmp2_clk cmp2_clk_logic cmp2_clk_in 1k
rup2_0 up2_0_logic up2_0_in 1k
rup2_1 up2_1_logic up2_1_in 1k
rup2_2 up2_2_logic up2_2_in 1k
rup2_3 up2_3_logic up2_3_in 1k
rup2_4 up2_4_logic up2_4_in 1k
rup2_5 up2_5_logic up2_5_in 1k
rdn2_0 dn2_0_logic dn2_0_in 1k
rdn2_1 dn2_1_logic dn2_1_in 1k
rdn2_2 dn2_2_logic dn2_2_in 1k
rdn2_3 dn2_3_logic dn2_3_in 1k
rdn2_4 dn2_4_logic dn2_4_in 1k
rdn2_5 dn2_5_logic dn2_5_in 1k
rcm2_0 cm2_0_logic cm2_0_in 1k
rcm2_1 cm2_1_logic cm2_1_in 1k
rcm2_2 cm2_2_logic cm2_2_in 1k
rcm2_3 cm2_3_logic cm2_3_in 1k
rcm2_4 cm2_4_logic cm2_4_in 1k
rcm2_5 cm2_5_logic cm2_5_in 1k
raz az_logic az_in 1k
ren en_logic en_in 1k
ramp amp_logic amp_in 1k
rcs2 cs2_logic cs2_in 1k
rcs1a cs1a_logic cs1a_in 1k
rcs1b cs1b_logic cs1b_in 1k
rfb1a fb1a_logic fb1a_in 1k
rfb1b fb1b_logic fb1b_in 1k
rrst2 rst2_logic rst2_in 1k
rrst1a rst1a_logic rst1a_in 1k
rrst1b rst1b_logic rst1b_in 1k

.control
set num_threads=1
save clk smp1_in tsmp1_in cm1_0_in up1_0_in
shell rm -f build/cosim_smoke.conversions
tran 50p 4u

* checked measures: a failed meas keeps the -1 set here
let smp1_rise = -1
let smp1_fall = -1
let smp1_next = -1
let tsmp1_fall = -1
let cm1_rise = -1
let up1_rise = -1
meas tran smp1_rise when v(smp1_in)=0.9 rise=1 td=500n
meas tran smp1_fall when v(smp1_in)=0.9 fall=1 td=500n
meas tran smp1_next when v(smp1_in)=0.9 rise=2 td=500n
meas tran tsmp1_fall when v(tsmp1_in)=0.9 fall=1 td=500n
meas tran cm1_rise when v(cm1_0_in)=0.9 rise=1 td=500n
meas tran up1_rise when v(up1_0_in)=0.9 rise=1 td=500n

let failures = 0
if smp1_rise < 0 | smp1_fall < 0 | smp1_next < 0 | tsmp1_fall < 0 | cm1_rise < 0 | up1_rise < 0
  echo measure failed
  let failures = failures + 1
end
let tick = 31.25n
let smp1_high_ticks = (smp1_fall - smp1_rise) / tick
let tsmp1_high_ticks = (tsmp1_fall - smp1_rise) / tick
let cm1_rise_ticks = (cm1_rise - smp1_rise) / tick
let up1_rise_ticks = (up1_rise - smp1_rise) / tick
let period_ticks = (smp1_next - smp1_rise) / tick
* clock edges cross mid-supply at 10.5 ns + n tick
let edge_delay_ns = (smp1_rise - 10.5n - tick * floor((smp1_rise - 10.5n) / tick)) * 1e9
echo "smp1_high_ticks = $&smp1_high_ticks"
echo "tsmp1_high_ticks = $&tsmp1_high_ticks"
echo "cm1_rise_ticks = $&cm1_rise_ticks"
echo "up1_rise_ticks = $&up1_rise_ticks"
echo "period_ticks = $&period_ticks"
echo "edge_delay_ns = $&edge_delay_ns"

* comparator 1 always high and comparator 2 always low give D1 = 16 and D2 = -32
set written = `grep -c -s . build/cosim_smoke.conversions || echo 0`
set expected = `grep -c -s -x 2.16.-32.7766 build/cosim_smoke.conversions || echo 0`
echo "conversions_written = $written"
echo "conversions_expected = $expected"
if $written < 1
  let failures = failures + 1
end
if $expected < 1
  let failures = failures + 1
end
echo "failures = $&failures"
.endc

.end
