* LASMA ring DCO

* main ring inverter unit
.subckt lasma_dco_main a y vdda vss
Nn y a vss vss nmos_slvt nfin=8 $ slvt: least ss-to-ff spread; 8 fins, the largest unit whose drawn offset still follows its area
Np y a vdda vdda pmos_slvt nfin=8 $ equal to the pull-down, as in the kit inverters
.ends lasma_dco_main

* cross-coupling inverter unit
.subckt lasma_dco_cross a y vdda vss
Nn y a vss vss nmos_slvt nfin=8 $ 16 units, 1.6 times the main inverter: no common-mode latch, still flipped by the main chain
Np y a vdda vdda pmos_slvt nfin=8 $ equal to the pull-down
.ends lasma_dco_cross

* switched bank capacitor
* The capacitor is drawn larger than its step: it is sized so that the step between on and off, with the
* bottom node's wire load and the open switch's 0.0113 fF a fin in series, equals weight at nominal values.
.subckt lasma_dco_cell top gate vss weight=1f nf=1
Cu top bottom {cscale*0.5*(weight+sqrt(weight*weight+4*weight*(0.15f+nf*0.0113f)))}
Ns bottom gate vss vss nmos_rvt nfin={nf}
Cw bottom vss {0.15f*wscale}
.ends lasma_dco_cell

* banks of one ring node
.subckt lasma_dco_bank node c0 c1 c2 c3 c4 c5 m0 m1 m2 m3 m4 m5 f0 f1 f2 f3 f4 f5 vss

* coarse bank on the ring node
Xc0 node c0 vss lasma_dco_cell weight={1*cu_coarse} nf=8 $ about 0.55 fF a fin, so twice the capacitor takes twice the fins, RC under 5 ps at ss
Xc1 node c1 vss lasma_dco_cell weight={2*cu_coarse} nf=16 $ binary with the capacitor
Xc2 node c2 vss lasma_dco_cell weight={4*cu_coarse} nf=32 $ binary with the capacitor
Xc3 node c3 vss lasma_dco_cell weight={8*cu_coarse} nf=64 $ binary with the capacitor
Xc4 node c4 vss lasma_dco_cell weight={16*cu_coarse} nf=128 $ binary with the capacitor
Xc5 node c5 vss lasma_dco_cell weight={32*cu_coarse} nf=256 $ binary with the capacitor

* middle node behind cb1
* The fixed load keeps the middle step within a factor of two over the bank and holds the ring's code-0 load.
* Only capacitor top plates touch mid and fine, so each node gets an off nmos as its DC path. The leaker conducts when
* the node dips below ground and lifts it until the lowest point of its swing sits near ground.
Cb1 node mid {cscale*cb1}
Cmid mid vss {cscale*0.3*cb1}
Nmid mid vss vss vss nmos_rvt nfin=1 $ one fin of the least leaking flavour: 0.011 fF, 1 to 250 pA off over the corners
Cwmid mid vss {0.15f*wscale}
Xm0 mid m0 vss lasma_dco_cell weight={1*cu_middle} nf=2 $ two fins for twice the unit, RC under 2 ps
Xm1 mid m1 vss lasma_dco_cell weight={2*cu_middle} nf=2 $ RC under 2 ps
Xm2 mid m2 vss lasma_dco_cell weight={4*cu_middle} nf=4 $ RC under 5 ps at ss
Xm3 mid m3 vss lasma_dco_cell weight={8*cu_middle} nf=8 $ RC under 5 ps at ss
Xm4 mid m4 vss lasma_dco_cell weight={16*cu_middle} nf=16 $ RC under 5 ps at ss
Xm5 mid m5 vss lasma_dco_cell weight={32*cu_middle} nf=32 $ RC under 5 ps at ss

* fine node behind cb2
* The fixed load sets most of the second shrink and keeps the fine step even over the central codes.
Cb2 mid fine {cscale*cb2}
Cfine fine vss {cscale*4*cb2}
Nfine fine vss vss vss nmos_rvt nfin=1 $ as Nmid; the fine node swings about a sixth as far
Cwfine fine vss {0.15f*wscale}
Xf0 fine f0 vss lasma_dco_cell weight={1*cu_fine} nf=2 $ two fins for twice the unit, RC under 2 ps
Xf1 fine f1 vss lasma_dco_cell weight={2*cu_fine} nf=2 $ RC under 2 ps
Xf2 fine f2 vss lasma_dco_cell weight={4*cu_fine} nf=4 $ RC under 5 ps at ss
Xf3 fine f3 vss lasma_dco_cell weight={8*cu_fine} nf=8 $ RC under 5 ps at ss
Xf4 fine f4 vss lasma_dco_cell weight={16*cu_fine} nf=16 $ RC under 5 ps at ss
Xf5 fine f5 vss lasma_dco_cell weight={32*cu_fine} nf=32 $ RC under 10 ps at ss, behind two bridges
.ends lasma_dco_bank

.subckt lasma_dco p0 p45 p90 p135 p180 p225 p270 p315 c0 c1 c2 c3 c4 c5 m0 m1 m2 m3 m4 m5 f0 f1 f2 f3 f4 f5 vdda vss

* Every main inverter is ten units of 8 fins (80) and every cross-coupling inverter sixteen (128), twice the fins
* of eight units of 5 and 8, since the 0 to 90 degree spacing falls as one over the root of the ring's fins. An
* 8-fin unit draws the 20 mV floor of mismatch, so it gives that area in the fewest instances.

* side a: p0 p225 p90 p315, into p180
Xa0_0 p0 p225 vdda vss lasma_dco_main
Xa0_1 p0 p225 vdda vss lasma_dco_main
Xa0_2 p0 p225 vdda vss lasma_dco_main
Xa0_3 p0 p225 vdda vss lasma_dco_main
Xa0_4 p0 p225 vdda vss lasma_dco_main
Xa0_5 p0 p225 vdda vss lasma_dco_main
Xa0_6 p0 p225 vdda vss lasma_dco_main
Xa0_7 p0 p225 vdda vss lasma_dco_main
Xa0_8 p0 p225 vdda vss lasma_dco_main
Xa0_9 p0 p225 vdda vss lasma_dco_main
Xa1_0 p225 p90 vdda vss lasma_dco_main
Xa1_1 p225 p90 vdda vss lasma_dco_main
Xa1_2 p225 p90 vdda vss lasma_dco_main
Xa1_3 p225 p90 vdda vss lasma_dco_main
Xa1_4 p225 p90 vdda vss lasma_dco_main
Xa1_5 p225 p90 vdda vss lasma_dco_main
Xa1_6 p225 p90 vdda vss lasma_dco_main
Xa1_7 p225 p90 vdda vss lasma_dco_main
Xa1_8 p225 p90 vdda vss lasma_dco_main
Xa1_9 p225 p90 vdda vss lasma_dco_main
Xa2_0 p90 p315 vdda vss lasma_dco_main
Xa2_1 p90 p315 vdda vss lasma_dco_main
Xa2_2 p90 p315 vdda vss lasma_dco_main
Xa2_3 p90 p315 vdda vss lasma_dco_main
Xa2_4 p90 p315 vdda vss lasma_dco_main
Xa2_5 p90 p315 vdda vss lasma_dco_main
Xa2_6 p90 p315 vdda vss lasma_dco_main
Xa2_7 p90 p315 vdda vss lasma_dco_main
Xa2_8 p90 p315 vdda vss lasma_dco_main
Xa2_9 p90 p315 vdda vss lasma_dco_main
Xa3_0 p315 p180 vdda vss lasma_dco_main
Xa3_1 p315 p180 vdda vss lasma_dco_main
Xa3_2 p315 p180 vdda vss lasma_dco_main
Xa3_3 p315 p180 vdda vss lasma_dco_main
Xa3_4 p315 p180 vdda vss lasma_dco_main
Xa3_5 p315 p180 vdda vss lasma_dco_main
Xa3_6 p315 p180 vdda vss lasma_dco_main
Xa3_7 p315 p180 vdda vss lasma_dco_main
Xa3_8 p315 p180 vdda vss lasma_dco_main
Xa3_9 p315 p180 vdda vss lasma_dco_main

* side b: p180 p45 p270 p135, into p0
Xb0_0 p180 p45 vdda vss lasma_dco_main
Xb0_1 p180 p45 vdda vss lasma_dco_main
Xb0_2 p180 p45 vdda vss lasma_dco_main
Xb0_3 p180 p45 vdda vss lasma_dco_main
Xb0_4 p180 p45 vdda vss lasma_dco_main
Xb0_5 p180 p45 vdda vss lasma_dco_main
Xb0_6 p180 p45 vdda vss lasma_dco_main
Xb0_7 p180 p45 vdda vss lasma_dco_main
Xb0_8 p180 p45 vdda vss lasma_dco_main
Xb0_9 p180 p45 vdda vss lasma_dco_main
Xb1_0 p45 p270 vdda vss lasma_dco_main
Xb1_1 p45 p270 vdda vss lasma_dco_main
Xb1_2 p45 p270 vdda vss lasma_dco_main
Xb1_3 p45 p270 vdda vss lasma_dco_main
Xb1_4 p45 p270 vdda vss lasma_dco_main
Xb1_5 p45 p270 vdda vss lasma_dco_main
Xb1_6 p45 p270 vdda vss lasma_dco_main
Xb1_7 p45 p270 vdda vss lasma_dco_main
Xb1_8 p45 p270 vdda vss lasma_dco_main
Xb1_9 p45 p270 vdda vss lasma_dco_main
Xb2_0 p270 p135 vdda vss lasma_dco_main
Xb2_1 p270 p135 vdda vss lasma_dco_main
Xb2_2 p270 p135 vdda vss lasma_dco_main
Xb2_3 p270 p135 vdda vss lasma_dco_main
Xb2_4 p270 p135 vdda vss lasma_dco_main
Xb2_5 p270 p135 vdda vss lasma_dco_main
Xb2_6 p270 p135 vdda vss lasma_dco_main
Xb2_7 p270 p135 vdda vss lasma_dco_main
Xb2_8 p270 p135 vdda vss lasma_dco_main
Xb2_9 p270 p135 vdda vss lasma_dco_main
Xb3_0 p135 p0 vdda vss lasma_dco_main
Xb3_1 p135 p0 vdda vss lasma_dco_main
Xb3_2 p135 p0 vdda vss lasma_dco_main
Xb3_3 p135 p0 vdda vss lasma_dco_main
Xb3_4 p135 p0 vdda vss lasma_dco_main
Xb3_5 p135 p0 vdda vss lasma_dco_main
Xb3_6 p135 p0 vdda vss lasma_dco_main
Xb3_7 p135 p0 vdda vss lasma_dco_main
Xb3_8 p135 p0 vdda vss lasma_dco_main
Xb3_9 p135 p0 vdda vss lasma_dco_main

* cross-coupling, stage 0
Xx0a_0 p0 p180 vdda vss lasma_dco_cross
Xx0a_1 p0 p180 vdda vss lasma_dco_cross
Xx0a_2 p0 p180 vdda vss lasma_dco_cross
Xx0a_3 p0 p180 vdda vss lasma_dco_cross
Xx0a_4 p0 p180 vdda vss lasma_dco_cross
Xx0a_5 p0 p180 vdda vss lasma_dco_cross
Xx0a_6 p0 p180 vdda vss lasma_dco_cross
Xx0a_7 p0 p180 vdda vss lasma_dco_cross
Xx0a_8 p0 p180 vdda vss lasma_dco_cross
Xx0a_9 p0 p180 vdda vss lasma_dco_cross
Xx0a_10 p0 p180 vdda vss lasma_dco_cross
Xx0a_11 p0 p180 vdda vss lasma_dco_cross
Xx0a_12 p0 p180 vdda vss lasma_dco_cross
Xx0a_13 p0 p180 vdda vss lasma_dco_cross
Xx0a_14 p0 p180 vdda vss lasma_dco_cross
Xx0a_15 p0 p180 vdda vss lasma_dco_cross
Xx0b_0 p180 p0 vdda vss lasma_dco_cross
Xx0b_1 p180 p0 vdda vss lasma_dco_cross
Xx0b_2 p180 p0 vdda vss lasma_dco_cross
Xx0b_3 p180 p0 vdda vss lasma_dco_cross
Xx0b_4 p180 p0 vdda vss lasma_dco_cross
Xx0b_5 p180 p0 vdda vss lasma_dco_cross
Xx0b_6 p180 p0 vdda vss lasma_dco_cross
Xx0b_7 p180 p0 vdda vss lasma_dco_cross
Xx0b_8 p180 p0 vdda vss lasma_dco_cross
Xx0b_9 p180 p0 vdda vss lasma_dco_cross
Xx0b_10 p180 p0 vdda vss lasma_dco_cross
Xx0b_11 p180 p0 vdda vss lasma_dco_cross
Xx0b_12 p180 p0 vdda vss lasma_dco_cross
Xx0b_13 p180 p0 vdda vss lasma_dco_cross
Xx0b_14 p180 p0 vdda vss lasma_dco_cross
Xx0b_15 p180 p0 vdda vss lasma_dco_cross

* cross-coupling, stage 1
Xx1a_0 p225 p45 vdda vss lasma_dco_cross
Xx1a_1 p225 p45 vdda vss lasma_dco_cross
Xx1a_2 p225 p45 vdda vss lasma_dco_cross
Xx1a_3 p225 p45 vdda vss lasma_dco_cross
Xx1a_4 p225 p45 vdda vss lasma_dco_cross
Xx1a_5 p225 p45 vdda vss lasma_dco_cross
Xx1a_6 p225 p45 vdda vss lasma_dco_cross
Xx1a_7 p225 p45 vdda vss lasma_dco_cross
Xx1a_8 p225 p45 vdda vss lasma_dco_cross
Xx1a_9 p225 p45 vdda vss lasma_dco_cross
Xx1a_10 p225 p45 vdda vss lasma_dco_cross
Xx1a_11 p225 p45 vdda vss lasma_dco_cross
Xx1a_12 p225 p45 vdda vss lasma_dco_cross
Xx1a_13 p225 p45 vdda vss lasma_dco_cross
Xx1a_14 p225 p45 vdda vss lasma_dco_cross
Xx1a_15 p225 p45 vdda vss lasma_dco_cross
Xx1b_0 p45 p225 vdda vss lasma_dco_cross
Xx1b_1 p45 p225 vdda vss lasma_dco_cross
Xx1b_2 p45 p225 vdda vss lasma_dco_cross
Xx1b_3 p45 p225 vdda vss lasma_dco_cross
Xx1b_4 p45 p225 vdda vss lasma_dco_cross
Xx1b_5 p45 p225 vdda vss lasma_dco_cross
Xx1b_6 p45 p225 vdda vss lasma_dco_cross
Xx1b_7 p45 p225 vdda vss lasma_dco_cross
Xx1b_8 p45 p225 vdda vss lasma_dco_cross
Xx1b_9 p45 p225 vdda vss lasma_dco_cross
Xx1b_10 p45 p225 vdda vss lasma_dco_cross
Xx1b_11 p45 p225 vdda vss lasma_dco_cross
Xx1b_12 p45 p225 vdda vss lasma_dco_cross
Xx1b_13 p45 p225 vdda vss lasma_dco_cross
Xx1b_14 p45 p225 vdda vss lasma_dco_cross
Xx1b_15 p45 p225 vdda vss lasma_dco_cross

* cross-coupling, stage 2
Xx2a_0 p90 p270 vdda vss lasma_dco_cross
Xx2a_1 p90 p270 vdda vss lasma_dco_cross
Xx2a_2 p90 p270 vdda vss lasma_dco_cross
Xx2a_3 p90 p270 vdda vss lasma_dco_cross
Xx2a_4 p90 p270 vdda vss lasma_dco_cross
Xx2a_5 p90 p270 vdda vss lasma_dco_cross
Xx2a_6 p90 p270 vdda vss lasma_dco_cross
Xx2a_7 p90 p270 vdda vss lasma_dco_cross
Xx2a_8 p90 p270 vdda vss lasma_dco_cross
Xx2a_9 p90 p270 vdda vss lasma_dco_cross
Xx2a_10 p90 p270 vdda vss lasma_dco_cross
Xx2a_11 p90 p270 vdda vss lasma_dco_cross
Xx2a_12 p90 p270 vdda vss lasma_dco_cross
Xx2a_13 p90 p270 vdda vss lasma_dco_cross
Xx2a_14 p90 p270 vdda vss lasma_dco_cross
Xx2a_15 p90 p270 vdda vss lasma_dco_cross
Xx2b_0 p270 p90 vdda vss lasma_dco_cross
Xx2b_1 p270 p90 vdda vss lasma_dco_cross
Xx2b_2 p270 p90 vdda vss lasma_dco_cross
Xx2b_3 p270 p90 vdda vss lasma_dco_cross
Xx2b_4 p270 p90 vdda vss lasma_dco_cross
Xx2b_5 p270 p90 vdda vss lasma_dco_cross
Xx2b_6 p270 p90 vdda vss lasma_dco_cross
Xx2b_7 p270 p90 vdda vss lasma_dco_cross
Xx2b_8 p270 p90 vdda vss lasma_dco_cross
Xx2b_9 p270 p90 vdda vss lasma_dco_cross
Xx2b_10 p270 p90 vdda vss lasma_dco_cross
Xx2b_11 p270 p90 vdda vss lasma_dco_cross
Xx2b_12 p270 p90 vdda vss lasma_dco_cross
Xx2b_13 p270 p90 vdda vss lasma_dco_cross
Xx2b_14 p270 p90 vdda vss lasma_dco_cross
Xx2b_15 p270 p90 vdda vss lasma_dco_cross

* cross-coupling, stage 3
Xx3a_0 p315 p135 vdda vss lasma_dco_cross
Xx3a_1 p315 p135 vdda vss lasma_dco_cross
Xx3a_2 p315 p135 vdda vss lasma_dco_cross
Xx3a_3 p315 p135 vdda vss lasma_dco_cross
Xx3a_4 p315 p135 vdda vss lasma_dco_cross
Xx3a_5 p315 p135 vdda vss lasma_dco_cross
Xx3a_6 p315 p135 vdda vss lasma_dco_cross
Xx3a_7 p315 p135 vdda vss lasma_dco_cross
Xx3a_8 p315 p135 vdda vss lasma_dco_cross
Xx3a_9 p315 p135 vdda vss lasma_dco_cross
Xx3a_10 p315 p135 vdda vss lasma_dco_cross
Xx3a_11 p315 p135 vdda vss lasma_dco_cross
Xx3a_12 p315 p135 vdda vss lasma_dco_cross
Xx3a_13 p315 p135 vdda vss lasma_dco_cross
Xx3a_14 p315 p135 vdda vss lasma_dco_cross
Xx3a_15 p315 p135 vdda vss lasma_dco_cross
Xx3b_0 p135 p315 vdda vss lasma_dco_cross
Xx3b_1 p135 p315 vdda vss lasma_dco_cross
Xx3b_2 p135 p315 vdda vss lasma_dco_cross
Xx3b_3 p135 p315 vdda vss lasma_dco_cross
Xx3b_4 p135 p315 vdda vss lasma_dco_cross
Xx3b_5 p135 p315 vdda vss lasma_dco_cross
Xx3b_6 p135 p315 vdda vss lasma_dco_cross
Xx3b_7 p135 p315 vdda vss lasma_dco_cross
Xx3b_8 p135 p315 vdda vss lasma_dco_cross
Xx3b_9 p135 p315 vdda vss lasma_dco_cross
Xx3b_10 p135 p315 vdda vss lasma_dco_cross
Xx3b_11 p135 p315 vdda vss lasma_dco_cross
Xx3b_12 p135 p315 vdda vss lasma_dco_cross
Xx3b_13 p135 p315 vdda vss lasma_dco_cross
Xx3b_14 p135 p315 vdda vss lasma_dco_cross
Xx3b_15 p135 p315 vdda vss lasma_dco_cross

* bit drivers
Xdc0 vss vdda c0 gc0 BUFx2_ASAP7_75t_R
Xdc1 vss vdda c1 gc1 BUFx2_ASAP7_75t_R
Xdc2 vss vdda c2 gc2 BUFx2_ASAP7_75t_R
Xdc3 vss vdda c3 gc3 BUFx2_ASAP7_75t_R
Xdc4 vss vdda c4 gc4 BUFx2_ASAP7_75t_R
Xdc5 vss vdda c5 gc5 BUFx2_ASAP7_75t_R
Xdm0 vss vdda m0 gm0 BUFx2_ASAP7_75t_R
Xdm1 vss vdda m1 gm1 BUFx2_ASAP7_75t_R
Xdm2 vss vdda m2 gm2 BUFx2_ASAP7_75t_R
Xdm3 vss vdda m3 gm3 BUFx2_ASAP7_75t_R
Xdm4 vss vdda m4 gm4 BUFx2_ASAP7_75t_R
Xdm5 vss vdda m5 gm5 BUFx2_ASAP7_75t_R
Xdf0 vss vdda f0 gf0 BUFx2_ASAP7_75t_R
Xdf1 vss vdda f1 gf1 BUFx2_ASAP7_75t_R
Xdf2 vss vdda f2 gf2 BUFx2_ASAP7_75t_R
Xdf3 vss vdda f3 gf3 BUFx2_ASAP7_75t_R
Xdf4 vss vdda f4 gf4 BUFx2_ASAP7_75t_R
Xdf5 vss vdda f5 gf5 BUFx2_ASAP7_75t_R

* banks, one set on every node
Xk0 p0 gc0 gc1 gc2 gc3 gc4 gc5 gm0 gm1 gm2 gm3 gm4 gm5 gf0 gf1 gf2 gf3 gf4 gf5 vss lasma_dco_bank
Xk45 p45 gc0 gc1 gc2 gc3 gc4 gc5 gm0 gm1 gm2 gm3 gm4 gm5 gf0 gf1 gf2 gf3 gf4 gf5 vss lasma_dco_bank
Xk90 p90 gc0 gc1 gc2 gc3 gc4 gc5 gm0 gm1 gm2 gm3 gm4 gm5 gf0 gf1 gf2 gf3 gf4 gf5 vss lasma_dco_bank
Xk135 p135 gc0 gc1 gc2 gc3 gc4 gc5 gm0 gm1 gm2 gm3 gm4 gm5 gf0 gf1 gf2 gf3 gf4 gf5 vss lasma_dco_bank
Xk180 p180 gc0 gc1 gc2 gc3 gc4 gc5 gm0 gm1 gm2 gm3 gm4 gm5 gf0 gf1 gf2 gf3 gf4 gf5 vss lasma_dco_bank
Xk225 p225 gc0 gc1 gc2 gc3 gc4 gc5 gm0 gm1 gm2 gm3 gm4 gm5 gf0 gf1 gf2 gf3 gf4 gf5 vss lasma_dco_bank
Xk270 p270 gc0 gc1 gc2 gc3 gc4 gc5 gm0 gm1 gm2 gm3 gm4 gm5 gf0 gf1 gf2 gf3 gf4 gf5 vss lasma_dco_bank
Xk315 p315 gc0 gc1 gc2 gc3 gc4 gc5 gm0 gm1 gm2 gm3 gm4 gm5 gf0 gf1 gf2 gf3 gf4 gf5 vss lasma_dco_bank

* wire loads of the switch lines
* The ring nodes are ports; their wire loads sit on the nets of the level above.
Cwgc0 gc0 vss {0.15f*wscale}
Cwgc1 gc1 vss {0.15f*wscale}
Cwgc2 gc2 vss {0.15f*wscale}
Cwgc3 gc3 vss {0.15f*wscale}
Cwgc4 gc4 vss {0.15f*wscale}
Cwgc5 gc5 vss {0.15f*wscale}
Cwgm0 gm0 vss {0.15f*wscale}
Cwgm1 gm1 vss {0.15f*wscale}
Cwgm2 gm2 vss {0.15f*wscale}
Cwgm3 gm3 vss {0.15f*wscale}
Cwgm4 gm4 vss {0.15f*wscale}
Cwgm5 gm5 vss {0.15f*wscale}
Cwgf0 gf0 vss {0.15f*wscale}
Cwgf1 gf1 vss {0.15f*wscale}
Cwgf2 gf2 vss {0.15f*wscale}
Cwgf3 gf3 vss {0.15f*wscale}
Cwgf4 gf4 vss {0.15f*wscale}
Cwgf5 gf5 vss {0.15f*wscale}
.ends lasma_dco
