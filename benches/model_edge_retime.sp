* LASMA retiming flop edge noise, each stage at its switching point, and its delay from p45
.include @HEADER@
.include @NETLIST@
* The flop's dynamic nodes float in some clock states, which leaves the sweeps without an operating point.
* 1 Gohm from every node to ground defines them, far below any stage's output conductance at its switching point.
* With 10 Gohm the sweep of y at ss started from an operating point of -13.8 V on y once the netlist changed.
.option rshunt=1e9

* supplies
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdda}

* p45 as the ring drove it at the noise codes, replayed; held for the buffer's noise
Vp45 p45 0 dc 0 ac 1 pwl(
@P45@
+ )

* divider output: low, the pulse taken, for the noise; low and high on alternate clock edges for the slews
Vdiv div_out 0 dc 0 pwl(
@DIV@
+ )

* first-stage buffer, retiming flop and their loads, as in the top level
Xbuf p45 rt_clk vdda 0 lasma_buf
Cd45 rt_clk 0 {3.9f*cscale}
Xrt div_out rt_clk fb_clk vdd 0 lasma_retime
Cstop fb_clk 0 {3f*cscale}
Clogic fb_clk 0 {0.5f*cscale}
Crt_clk rt_clk 0 {0.15f*wscale}
Cfb_clk fb_clk 0 {0.15f*wscale}

* one flop for each later stage, the stage's input held by a source
* y is held with the clock: r, qn and q each with their inner input node and the clock high, as on the rising edge.
Vclk_y rt_clk_y 0 dc 0 ac 1
Xrt_y 0 rt_clk_y fb_clk_y vdd 0 lasma_retime
Cload_y fb_clk_y 0 {3.5f*cscale+0.15f*wscale}
Vclk_r rt_clk_r 0 {vdda}
Xrt_r 0 rt_clk_r fb_clk_r vdd 0 lasma_retime
Vy_r xrt_r.y 0 dc 0 ac 1
Cload_r fb_clk_r 0 {3.5f*cscale+0.15f*wscale}
Vclk_qn rt_clk_qn 0 {vdda}
Xrt_qn 0 rt_clk_qn fb_clk_qn vdd 0 lasma_retime
Vr_qn xrt_qn.r 0 dc 0 ac 1
Cload_qn fb_clk_qn 0 {3.5f*cscale+0.15f*wscale}
Vclk_q rt_clk_q 0 {vdda}
Xrt_q 0 rt_clk_q fb_clk_q vdd 0 lasma_retime
Vqn_q xrt_q.qn 0 dc 0 ac 1
Cload_q fb_clk_q 0 {3.5f*cscale+0.15f*wscale}

.control
set wr_singlescale
set wr_vecnames
set sqrnoise
@STAGES@

* slews and delay over the replayed cycles
if @SLEWS@
tran @STEP@ @STOP@ 0 @STEP@
wrdata model_retime.wave v(p45) v(rt_clk) v(xrt.y) v(xrt.r) v(xrt.qn) v(fb_clk)
end
echo EDGE_END
.endc
.end
