* LASMA block bench, reference receiver

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* reference, 0.7 V with 100 ps edges through 100 ohm
Vref ref_src 0 PULSE(0 0.7 0.5n 100p 100p 1.9n 4n)
Rref ref_src ref_in 100

* receiver and its loads
Xrefrx ref_in ref_clk vdd vss lasma_refrx
Cstart ref_clk vss {2f*cscale}
Xlogic vss vdd ref_clk logic_clk BUFx2_ASAP7_75t_R
Clogic logic_clk vss {0.5f*cscale}

* wire loads
Cref_in ref_in vss {0.15f*wscale}
Cref_clk ref_clk vss {0.15f*wscale}
Clogic_clk logic_clk vss {0.15f*wscale}

* delay at each side's 50 % point
.meas tran refrx_delay trig v(ref_in) val=0.35 rise=3 targ v(ref_clk) val={vdd/2} rise=3
