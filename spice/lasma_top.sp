* LASMA top level

* Phase detector: receiver, TDC, and the retiming flop with its clock buffer on p45
* The flip bench drives this subcircuit alone, so it holds every load that the top level puts on its nets.
.subckt lasma_detector ref_in p45 div_out ref_clk fb_clk q0 q1 q2 q3 q4 q5 q6 q7 vdda vdd vss

* receiver and TDC
Xrx ref_in ref_clk vdd vss lasma_refrx
Xtdc ref_clk fb_clk q0 q1 q2 q3 q4 q5 q6 q7 vdd vss lasma_tdc

* retiming clock and flop
Xb45 p45 rt_clk vdda vss lasma_buf
Xrt div_out rt_clk fb_clk vdd vss lasma_retime

* dummy load
* The retiming flop's clock pin (about 0.3 fF at tt) stands for part of the 4.2 fF that every first stage sees.
Cd45 rt_clk vss {3.9f*cscale}

* wire loads
Cw_ref_clk ref_clk vss {0.15f*wscale}
Cw_q0 q0 vss {0.15f*wscale}
Cw_q1 q1 vss {0.15f*wscale}
Cw_q2 q2 vss {0.15f*wscale}
Cw_q3 q3 vss {0.15f*wscale}
Cw_q4 q4 vss {0.15f*wscale}
Cw_q5 q5 vss {0.15f*wscale}
Cw_q6 q6 vss {0.15f*wscale}
Cw_q7 q7 vss {0.15f*wscale}
Cw_fb_clk fb_clk vss {0.15f*wscale}
Cw_rt_clk rt_clk vss {0.15f*wscale}
.ends lasma_detector

* Ring, receiver, TDC, divider, retiming flop and phase buffers, with the on-chip decoupling.
* Decks include this file after the sign-off netlist, which holds the leaf blocks.
.subckt lasma_top ref_in clk0 clk90 ref_clk fb_clk q0 q1 q2 q3 q4 q5 q6 q7
+ c0 c1 c2 c3 c4 c5 m0 m1 m2 m3 m4 m5 f0 f1 f2 f3 f4 f5 s0 s1 s2 vdda vdd vss

* decoupling
Cdda vdda vss {20p*cscale}
Cdd vdd vss {10p*cscale}

* receiver, TDC, retiming flop and its clock buffer
Xdet ref_in p45 div_out ref_clk fb_clk q0 q1 q2 q3 q4 q5 q6 q7 vdda vdd vss lasma_detector

* ring
Xdco p0 p45 p90 p135 p180 p225 p270 p315 c0 c1 c2 c3 c4 c5 m0 m1 m2 m3 m4 m5 f0 f1 f2 f3 f4 f5 vdda vss lasma_dco

* first-stage buffers, one on every node
* Each stage inverts, so the divider's clock from p180 is at 0 degrees and the retiming clock from p45 at
* 225 degrees, 5T/8 after it.
Xb0 p0 n0 vdda vss lasma_buf
Xb90 p90 n90 vdda vss lasma_buf
Xb135 p135 n135 vdda vss lasma_buf
Xb180 p180 div_clk vdda vss lasma_buf
Xb225 p225 n225 vdda vss lasma_buf
Xb270 p270 n270 vdda vss lasma_buf
Xb315 p315 n315 vdda vss lasma_buf

* output stages into the tree loads
Xo0a n0 clk0 vdda vss lasma_buf
Xo0b n0 clk0 vdda vss lasma_buf
Xo90a n90 clk90 vdda vss lasma_buf
Xo90b n90 clk90 vdda vss lasma_buf

* dummy loads
* Every first stage sees the 4.2 fF that two output stages of 6 and 8 fin units present. The divider's clock pin
* (about 0.6 fF at tt) stands for part of it, and the detector holds p45's stage and load.
Cd180 div_clk vss {3.6f*cscale}
Cd135 n135 vss {4.2f*cscale}
Cd225 n225 vss {4.2f*cscale}
Cd270 n270 vss {4.2f*cscale}
Cd315 n315 vss {4.2f*cscale}

* divider
Xdiv div_clk s0 s1 s2 div_out vdd vss lasma_div

* wire loads
Cw_div_out div_out vss {0.15f*wscale}
Cw_p0 p0 vss {0.15f*wscale}
Cw_p45 p45 vss {0.15f*wscale}
Cw_p90 p90 vss {0.15f*wscale}
Cw_p135 p135 vss {0.15f*wscale}
Cw_p180 p180 vss {0.15f*wscale}
Cw_p225 p225 vss {0.15f*wscale}
Cw_p270 p270 vss {0.15f*wscale}
Cw_p315 p315 vss {0.15f*wscale}
Cw_n0 n0 vss {0.15f*wscale}
Cw_n90 n90 vss {0.15f*wscale}
Cw_n135 n135 vss {0.15f*wscale}
Cw_n225 n225 vss {0.15f*wscale}
Cw_n270 n270 vss {0.15f*wscale}
Cw_n315 n315 vss {0.15f*wscale}
Cw_clk0 clk0 vss {0.15f*wscale}
Cw_clk90 clk90 vss {0.15f*wscale}
Cw_div_clk div_clk vss {0.15f*wscale}
.ends lasma_top
