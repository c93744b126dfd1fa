* LASMA ring DCO

* main ring inverter
.subckt lasma_dco_main a y vdda vss
Nn y a vss vss nmos_slvt nfin=8 nf=10 $ slvt: least ss-to-ff spread; 80 fins, as the 0 to 90 degree spacing falls as one over the root of the ring's fins
Np y a vdda vdda pmos_slvt nfin=8 nf=10 $ equal to the pull-down, as in the kit inverters
.ends lasma_dco_main

* cross-coupling inverter
.subckt lasma_dco_cross a y vdda vss
Nn y a vss vss nmos_slvt nfin=8 nf=16 $ 1.6 times the main inverter: no common-mode latch, still flipped by the main chain
Np y a vdda vdda pmos_slvt nfin=8 nf=16 $ equal to the pull-down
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

* Each inverter is one device of 8-fin fingers. An 8-fin finger draws the 20 mV floor of mismatch, so it gives
* the ring's area in the fewest fingers.

* side a: p0 p225 p90 p315, into p180
Xa0 p0 p225 vdda vss lasma_dco_main
Xa1 p225 p90 vdda vss lasma_dco_main
Xa2 p90 p315 vdda vss lasma_dco_main
Xa3 p315 p180 vdda vss lasma_dco_main

* side b: p180 p45 p270 p135, into p0
Xb0 p180 p45 vdda vss lasma_dco_main
Xb1 p45 p270 vdda vss lasma_dco_main
Xb2 p270 p135 vdda vss lasma_dco_main
Xb3 p135 p0 vdda vss lasma_dco_main

* cross-coupling
Xx0a p0 p180 vdda vss lasma_dco_cross
Xx0b p180 p0 vdda vss lasma_dco_cross
Xx1a p225 p45 vdda vss lasma_dco_cross
Xx1b p45 p225 vdda vss lasma_dco_cross
Xx2a p90 p270 vdda vss lasma_dco_cross
Xx2b p270 p90 vdda vss lasma_dco_cross
Xx3a p315 p135 vdda vss lasma_dco_cross
Xx3b p135 p315 vdda vss lasma_dco_cross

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
