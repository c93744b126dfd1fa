* LASMA logic co-simulation subcircuit
* The usable copy is build/cosim/lasma_logic_cosim.inc, written by make cosim.

.subckt lasma_logic_cosim ref_clk fb_clk q0 q1 q2 q3 q4 q5 q6 q7
+ c0 c1 c2 c3 c4 c5 m0 m1 m2 m3 m4 m5 f0 f1 f2 f3 f4 f5 s0 s1 s2 lock vdd vss

* sense clocks and TDC word at half supply
* Vector ports enter MSB first, so the word is listed q7 down to q0.
asense [%vd(ref_clk vss) %vd(fb_clk vss) %vd(q7 vss) %vd(q6 vss) %vd(q5 vss) %vd(q4 vss) %vd(q3 vss) %vd(q2 vss) %vd(q1 vss) %vd(q0 vss)]
+ [ref_d fb_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] lasma_logic_sense
.model lasma_logic_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)

* run the logic in Icarus
alogic [ref_d fb_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [c5_d c4_d c3_d c2_d c1_d c0_d m5_d m4_d m3_d m2_d m1_d m0_d f5_d f4_d f3_d f2_d f1_d f0_d s2_d s1_d s0_d lock_d] lasma_logic_core
.model lasma_logic_core d_cosim simulation="ivlng" sim_args=["@COSIM_DIR@/lasma_logic_cosim.vvp"] delay=1p

* drive codes with real edges
adrive [c5_d c4_d c3_d c2_d c1_d c0_d m5_d m4_d m3_d m2_d m1_d m0_d f5_d f4_d f3_d f2_d f1_d f0_d s2_d s1_d s0_d lock_d]
+ [%vd(c5 vss) %vd(c4 vss) %vd(c3 vss) %vd(c2 vss) %vd(c1 vss) %vd(c0 vss) %vd(m5 vss) %vd(m4 vss) %vd(m3 vss) %vd(m2 vss) %vd(m1 vss) %vd(m0 vss) %vd(f5 vss) %vd(f4 vss) %vd(f3 vss) %vd(f2 vss) %vd(f1 vss) %vd(f0 vss) %vd(s2_a vss) %vd(s1_a vss) %vd(s0_a vss) %vd(lock_a vss)] lasma_logic_drive
.model lasma_logic_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=18p t_fall=18p)

* buffer divider select and lock
* The bank codes go straight to the DCO, whose bit buffers are inside it.
xs0 vss vdd s0_a s0 BUFx2_ASAP7_75t_R
xs1 vss vdd s1_a s1 BUFx2_ASAP7_75t_R
xs2 vss vdd s2_a s2 BUFx2_ASAP7_75t_R
xlock vss vdd lock_a lock BUFx2_ASAP7_75t_R

* wire loads
cw_s0 s0_a vss {0.15f*wscale}
cw_s1 s1_a vss {0.15f*wscale}
cw_s2 s2_a vss {0.15f*wscale}
cw_lock lock_a vss {0.15f*wscale}
.ends lasma_logic_cosim
