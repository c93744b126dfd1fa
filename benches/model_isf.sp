* LASMA ring with charge kicks into p0, and a fine code step
.include @HEADER@
.include @NETLIST@
.include @BANKS@
.option klu abstol=1e-10 method=trap

* supply through 1 ohm and 0.1 nH, decoupled as in the top level
Vdda_src vdda_s 0 {vdda}
Rdda vdda_s vdda_l 1
Ldda vdda_l vdda 0.1n
Cdda vdda 0 {20p*cscale}

* ring
Xdco p0 p45 p90 p135 p180 p225 p270 p315 c0 c1 c2 c3 c4 c5 m0 m1 m2 m3 m4 m5 f0 f1 f2 f3 f4 f5 vdda 0 lasma_dco

* first-stage buffers, loaded as in the top level
Xb0 p0 n0 vdda 0 lasma_buf
Xb45 p45 n45 vdda 0 lasma_buf
Xb90 p90 n90 vdda 0 lasma_buf
Xb135 p135 n135 vdda 0 lasma_buf
Xb180 p180 n180 vdda 0 lasma_buf
Xb225 p225 n225 vdda 0 lasma_buf
Xb270 p270 n270 vdda 0 lasma_buf
Xb315 p315 n315 vdda 0 lasma_buf
Xo0a n0 clk0 vdda 0 lasma_buf
Xo0b n0 clk0 vdda 0 lasma_buf
Xo90a n90 clk90 vdda 0 lasma_buf
Xo90b n90 clk90 vdda 0 lasma_buf
Cclk0 clk0 0 {20f*cscale}
Cclk90 clk90 0 {20f*cscale}
Cd45 n45 0 {4.2f*cscale}
Cd135 n135 0 {4.2f*cscale}
Cd180 n180 0 {4.2f*cscale}
Cd225 n225 0 {4.2f*cscale}
Cd270 n270 0 {4.2f*cscale}
Cd315 n315 0 {4.2f*cscale}

* wire loads, as in the top level
Cwn0 n0 0 {0.15f*wscale}
Cwn45 n45 0 {0.15f*wscale}
Cwn90 n90 0 {0.15f*wscale}
Cwn135 n135 0 {0.15f*wscale}
Cwn180 n180 0 {0.15f*wscale}
Cwn225 n225 0 {0.15f*wscale}
Cwn270 n270 0 {0.15f*wscale}
Cwn315 n315 0 {0.15f*wscale}
Cwclk0 clk0 0 {0.15f*wscale}
Cwclk90 clk90 0 {0.15f*wscale}
Cw0 p0 0 {0.15f*wscale}
Cw45 p45 0 {0.15f*wscale}
Cw90 p90 0 {0.15f*wscale}
Cw135 p135 0 {0.15f*wscale}
Cw180 p180 0 {0.15f*wscale}
Cw225 p225 0 {0.15f*wscale}
Cw270 p270 0 {0.15f*wscale}
Cw315 p315 0 {0.15f*wscale}

* code bits: coarse and middle held, fine stepped with 18 ps edges as the logic's drivers give them
@CODES@

* charge kicks into p0, Gaussian pulses of 2 ps sigma
@KICKS@

* start from a differential kick
.ic v(p0)=0 v(p180)={vdda}

.control
tran @STEP@ @STOP@ 0 @STEP@
let probe0 = v(p0) - v(p180)
let probe45 = v(p45) - v(p225)
let probe90 = v(p90) - v(p270)
let probe135 = v(p135) - v(p315)
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ probe0 probe45 probe90 probe135 v(p0) v(p45) v(p90) v(p135) v(p180) v(p225) v(p270) v(p315) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(xdco.gf0) v(xdco.gf1) v(xdco.gf2) v(xdco.gf3) v(xdco.gf4) v(xdco.gf5)
rusage all
.endc
.end
