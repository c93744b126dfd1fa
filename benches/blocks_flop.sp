* LASMA block bench, retiming flop setup and hold

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock through a phase buffer
Vclk clk_src 0 PULSE(0 {vdd} 0 20p 20p {0.5/fclk-20p} {1/fclk})
Rclk clk_src clk_in 100
Xbufclk clk_in clk vdd vss blocks_buffer

* data through a matching buffer, so that offsets hold at the flop's pins
* d falls at edge 2 less lead, rises at edge 2 plus lag and falls again at edge 3 plus again.
* Each ramp is centred on the clock source's mid-edge, 10 ps after the period starts.
Vd d_src 0 PWL(0 {vdd} {2/fclk-lead} {vdd} {2/fclk-lead+20p} 0 {2/fclk+lag} 0 {2/fclk+lag+20p} {vdd}
+ {3/fclk+again} {vdd} {3/fclk+again+20p} 0)
Rd d_src d_in 100
Xbufd d_in d vdd vss blocks_buffer

* flop and its loads
Xretime d clk fb_clk vdd vss lasma_retime
Cstop fb_clk vss {3f*cscale}
Clogic fb_clk vss {0.5f*cscale}

* wire loads
Cclk_in clk_in vss {0.15f*wscale}
Cclk clk vss {0.15f*wscale}
Cd_in d_in vss {0.15f*wscale}
Cd d vss {0.15f*wscale}
Cfb_clk fb_clk vss {0.15f*wscale}
