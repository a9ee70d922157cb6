* rigshape analog macro

.subckt adc vinp vinn vrefp vrefn vcm vdda vssa
+ smp1 tsmp1 cmp1_clk up1_0 up1_1 up1_2 up1_3 up1_4 up1_5 dn1_0 dn1_1 dn1_2 dn1_3 dn1_4 dn1_5
+ cm1_0 cm1_1 cm1_2 cm1_3 cm1_4 cm1_5
+ smp2 tsmp2 cmp2_clk up2_0 up2_1 up2_2 up2_3 up2_4 up2_5 dn2_0 dn2_1 dn2_2 dn2_3 dn2_4 dn2_5
+ cm2_0 cm2_1 cm2_2 cm2_3 cm2_4 cm2_5
+ az en amp cs2 cs1a cs1b fb1a fb1b rst2 rst1a rst1b cmp1 cmp2

* stage 1 phase drivers
xd_smp1 smp1 g_smp1 g_smp1_b vdda vssa swdrv m=4
xd_tsmp1 tsmp1 g_tsmp1 g_tsmp1_b vdda vssa swdrv m=2
xd_cmp1 cmp1_clk g_cmp1 g_cmp1_b vdda vssa swdrv m=2
xd_up1_0 up1_0 g_up1_0 g_up1_0_b vdda vssa swdrv m=2
xd_up1_1 up1_1 g_up1_1 g_up1_1_b vdda vssa swdrv m=2
xd_up1_2 up1_2 g_up1_2 g_up1_2_b vdda vssa swdrv m=1
xd_up1_3 up1_3 g_up1_3 g_up1_3_b vdda vssa swdrv m=1
xd_up1_4 up1_4 g_up1_4 g_up1_4_b vdda vssa swdrv m=1
xd_up1_5 up1_5 g_up1_5 g_up1_5_b vdda vssa swdrv m=1
xd_dn1_0 dn1_0 g_dn1_0 g_dn1_0_b vdda vssa swdrv m=2
xd_dn1_1 dn1_1 g_dn1_1 g_dn1_1_b vdda vssa swdrv m=2
xd_dn1_2 dn1_2 g_dn1_2 g_dn1_2_b vdda vssa swdrv m=1
xd_dn1_3 dn1_3 g_dn1_3 g_dn1_3_b vdda vssa swdrv m=1
xd_dn1_4 dn1_4 g_dn1_4 g_dn1_4_b vdda vssa swdrv m=1
xd_dn1_5 dn1_5 g_dn1_5 g_dn1_5_b vdda vssa swdrv m=1
xd_cm1_0 cm1_0 g_cm1_0 g_cm1_0_b vdda vssa swdrv m=2
xd_cm1_1 cm1_1 g_cm1_1 g_cm1_1_b vdda vssa swdrv m=2
xd_cm1_2 cm1_2 g_cm1_2 g_cm1_2_b vdda vssa swdrv m=1
xd_cm1_3 cm1_3 g_cm1_3 g_cm1_3_b vdda vssa swdrv m=1
xd_cm1_4 cm1_4 g_cm1_4 g_cm1_4_b vdda vssa swdrv m=1
xd_cm1_5 cm1_5 g_cm1_5 g_cm1_5_b vdda vssa swdrv m=1

* stage 1 cdac halves, p half goes up on up1
xc1p t1p vinp vrefp vrefn vcm g_smp1 g_smp1_b g_tsmp1 g_tsmp1_b
+ g_up1_0_b g_up1_1_b g_up1_2_b g_up1_3_b g_up1_4_b g_up1_5_b
+ g_dn1_0 g_dn1_1 g_dn1_2 g_dn1_3 g_dn1_4 g_dn1_5
+ g_cm1_0 g_cm1_1 g_cm1_2 g_cm1_3 g_cm1_4 g_cm1_5
+ g_cm1_0_b g_cm1_1_b g_cm1_2_b g_cm1_3_b g_cm1_4_b g_cm1_5_b vdda vssa cdac1
xc1n t1n vinn vrefp vrefn vcm g_smp1 g_smp1_b g_tsmp1 g_tsmp1_b
+ g_dn1_0_b g_dn1_1_b g_dn1_2_b g_dn1_3_b g_dn1_4_b g_dn1_5_b
+ g_up1_0 g_up1_1 g_up1_2 g_up1_3 g_up1_4 g_up1_5
+ g_cm1_0 g_cm1_1 g_cm1_2 g_cm1_3 g_cm1_4 g_cm1_5
+ g_cm1_0_b g_cm1_1_b g_cm1_2_b g_cm1_3_b g_cm1_4_b g_cm1_5_b vdda vssa cdac1

* stage 1 comparator, inputs crossed because bottom-plate sampling inverts
xk1 t1n t1p g_cmp1 cmp1 cmp1_n vdda vssa strongarm1

* residue stage phase drivers
xd_az az g_az g_az_b vdda vssa swdrv m=1
xd_en en g_en g_en_b vdda vssa swdrv m=1
xd_amp amp g_amp g_amp_b vdda vssa swdrv m=1
xd_cs2 cs2 g_cs2 g_cs2_b vdda vssa swdrv m=1
xd_cs1a cs1a g_cs1a g_cs1a_b vdda vssa swdrv m=1
xd_cs1b cs1b g_cs1b g_cs1b_b vdda vssa swdrv m=1
xd_fb1a fb1a g_fb1a g_fb1a_b vdda vssa swdrv m=1
xd_fb1b fb1b g_fb1b g_fb1b_b vdda vssa swdrv m=1
xd_rst2 rst2 g_rst2 g_rst2_b vdda vssa swdrv m=1
xd_rst1a rst1a g_rst1a g_rst1a_b vdda vssa swdrv m=1
xd_rst1b rst1b g_rst1b g_rst1b_b vdda vssa swdrv m=1

* wire load estimates of the routes between blocks: summing nodes to cdac1, outputs and
* top plates to cdac2
cwsp t1p vssa 5f
cwsn t1n vssa 5f
cwop outp vssa 10f
cwon outn vssa 10f
cwtp t2p vssa 10f
cwtn t2n vssa 10f

xres t1p t1n outp outn t2p t2n vcm vdda vssa g_az g_az_b g_en g_en_b g_amp g_amp_b
+ g_cs2 g_cs2_b g_cs1a g_cs1a_b g_cs1b g_cs1b_b g_fb1a g_fb1a_b g_fb1b g_fb1b_b
+ g_rst2 g_rst2_b g_rst1a g_rst1a_b g_rst1b g_rst1b_b residue

* stage 2 phase drivers
xd_smp2 smp2 g_smp2 g_smp2_b vdda vssa swdrv m=2
xd_tsmp2 tsmp2 g_tsmp2 g_tsmp2_b vdda vssa swdrv m=1
xd_cmp2 cmp2_clk g_cmp2 g_cmp2_b vdda vssa swdrv m=1
xd_up2_0 up2_0 g_up2_0 g_up2_0_b vdda vssa swdrv m=1
xd_up2_1 up2_1 g_up2_1 g_up2_1_b vdda vssa swdrv m=1
xd_up2_2 up2_2 g_up2_2 g_up2_2_b vdda vssa swdrv m=1
xd_up2_3 up2_3 g_up2_3 g_up2_3_b vdda vssa swdrv m=1
xd_up2_4 up2_4 g_up2_4 g_up2_4_b vdda vssa swdrv m=1
xd_up2_5 up2_5 g_up2_5 g_up2_5_b vdda vssa swdrv m=1
xd_dn2_0 dn2_0 g_dn2_0 g_dn2_0_b vdda vssa swdrv m=1
xd_dn2_1 dn2_1 g_dn2_1 g_dn2_1_b vdda vssa swdrv m=1
xd_dn2_2 dn2_2 g_dn2_2 g_dn2_2_b vdda vssa swdrv m=1
xd_dn2_3 dn2_3 g_dn2_3 g_dn2_3_b vdda vssa swdrv m=1
xd_dn2_4 dn2_4 g_dn2_4 g_dn2_4_b vdda vssa swdrv m=1
xd_dn2_5 dn2_5 g_dn2_5 g_dn2_5_b vdda vssa swdrv m=1
xd_cm2_0 cm2_0 g_cm2_0 g_cm2_0_b vdda vssa swdrv m=1
xd_cm2_1 cm2_1 g_cm2_1 g_cm2_1_b vdda vssa swdrv m=1
xd_cm2_2 cm2_2 g_cm2_2 g_cm2_2_b vdda vssa swdrv m=1
xd_cm2_3 cm2_3 g_cm2_3 g_cm2_3_b vdda vssa swdrv m=1
xd_cm2_4 cm2_4 g_cm2_4 g_cm2_4_b vdda vssa swdrv m=1
xd_cm2_5 cm2_5 g_cm2_5 g_cm2_5_b vdda vssa swdrv m=1

* stage 2 cdac halves, sampling the amplifier outputs
xc2p t2p outp vrefp vrefn vcm g_smp2 g_smp2_b g_tsmp2 g_tsmp2_b
+ g_up2_0_b g_up2_1_b g_up2_2_b g_up2_3_b g_up2_4_b g_up2_5_b
+ g_dn2_0 g_dn2_1 g_dn2_2 g_dn2_3 g_dn2_4 g_dn2_5
+ g_cm2_0 g_cm2_1 g_cm2_2 g_cm2_3 g_cm2_4 g_cm2_5
+ g_cm2_0_b g_cm2_1_b g_cm2_2_b g_cm2_3_b g_cm2_4_b g_cm2_5_b vdda vssa cdac2
xc2n t2n outn vrefp vrefn vcm g_smp2 g_smp2_b g_tsmp2 g_tsmp2_b
+ g_dn2_0_b g_dn2_1_b g_dn2_2_b g_dn2_3_b g_dn2_4_b g_dn2_5_b
+ g_up2_0 g_up2_1 g_up2_2 g_up2_3 g_up2_4 g_up2_5
+ g_cm2_0 g_cm2_1 g_cm2_2 g_cm2_3 g_cm2_4 g_cm2_5
+ g_cm2_0_b g_cm2_1_b g_cm2_2_b g_cm2_3_b g_cm2_4_b g_cm2_5_b vdda vssa cdac2

xk2 t2n t2p g_cmp2 cmp2 cmp2_n vdda vssa strongarm2
.ends adc
