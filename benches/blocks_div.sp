* LASMA block bench, divider and retiming flop

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* p180 and p45 phases, each through a phase buffer
* p45 rises 5T/8 after p180, as the ring's phases reach the retiming flop.
V180 p180_src 0 PULSE(0 {vdd} 0 20p 20p {0.5/fclk-20p} {1/fclk})
R180 p180_src p180 100
Xbuf180 p180 clk_div vdd vss blocks_buffer
V45 p45_src 0 PULSE(0 {vdd} {0.625/fclk} 20p 20p {0.5/fclk-20p} {1/fclk})
R45 p45_src p45 100
Xbuf45 p45 clk_retime vdd vss blocks_buffer

* modulus pins from the logic
Rs0 s0_src s0 100
Rs1 s1_src s1 100
Rs2 s2_src s2 100

* divider and retiming flop
Xdiv clk_div s0 s1 s2 out vdd vss lasma_div
Xretime out clk_retime fb_clk vdd vss lasma_retime

* TDC stop input and logic clock input
Cstop fb_clk vss {3f*cscale}
Clogic fb_clk vss {0.5f*cscale}

* wire loads
Cp180 p180 vss {0.15f*wscale}
Cp45 p45 vss {0.15f*wscale}
Cclk_div clk_div vss {0.15f*wscale}
Cclk_retime clk_retime vss {0.15f*wscale}
Cs0 s0 vss {0.15f*wscale}
Cs1 s1 vss {0.15f*wscale}
Cs2 s2 vss {0.15f*wscale}
Cout out vss {0.15f*wscale}
Cfb_clk fb_clk vss {0.15f*wscale}
