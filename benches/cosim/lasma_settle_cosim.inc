* LASMA settling-loop co-simulation subcircuit
* The usable copy is build/cosim/lasma_settle_cosim.inc, written by make cosim.

.subckt lasma_settle_cosim ref_clk q0 q1 q2 q3 q4 q5 q6 q7 fb_clk lock vdd vss

* sense reference and TDC word at half supply
* Vector ports enter MSB first, so the word is listed q7 down to q0.
asense [%vd(ref_clk vss) %vd(q7 vss) %vd(q6 vss) %vd(q5 vss) %vd(q4 vss) %vd(q3 vss) %vd(q2 vss) %vd(q1 vss) %vd(q0 vss)]
+ [ref_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] lasma_settle_sense
.model lasma_settle_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)

* run logic, DCO, divider and retiming flop in Icarus
* The DCO's edges stay inside Icarus. Only fb_clk and lock cross over.
* The output delay must exceed the deck's largest step (2 ps). With a shorter delay, an Icarus output that falls
* less than a third of the delay before an input edge in the same step makes d_cosim drop that input, and the logic
* lost three reference edges where the feedback edge crossed them at tt.
aloop [ref_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] [fb_d lock_d] lasma_settle_core
.model lasma_settle_core d_cosim simulation="ivlng" sim_args=["@COSIM_DIR@/lasma_settle_cosim.vvp"] delay=3p

* drive fb_clk and lock with real edges
adrive [fb_d lock_d] [%vd(fb_a vss) %vd(lock_a vss)] lasma_settle_drive
.model lasma_settle_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=18p t_fall=18p)

* buffer outputs
* BUFx2 is the cell the DCO's bit buffers use, so the sign-off netlist always holds it.
xfb vss vdd fb_a fb_clk BUFx2_ASAP7_75t_R
xlock vss vdd lock_a lock BUFx2_ASAP7_75t_R

* wire loads
cw_fb fb_a vss {0.15f*wscale}
cw_lock lock_a vss {0.15f*wscale}
.ends lasma_settle_cosim
