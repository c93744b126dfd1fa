* LASMA retiming flop

* True single-phase flop with a buffered output
* d is the divider's active-low pulse, so the raw output r rises only when a pulse is taken and never holds
* a 1 across an edge. That keeps the precharged stage's glitch off fb_clk. q rises through y and r alone,
* so its delay from clk does not depend on when d arrived, once setup is met.
* Two fins a device in the three flop stages give 50 ps clk to q and 29 ps setup at ss.
.subckt lasma_retime d clk q vdd vss

* input stage, open while clk is low
Nu1 u1 d vdd vdd pmos_rvt nfin=2
Nu2 x clk u1 vdd pmos_rvt nfin=2
Nd1 x d vss vss nmos_rvt nfin=2

* precharged stage
Ne1 y clk vdd vdd pmos_rvt nfin=2
Ne2 y x e1 vss nmos_rvt nfin=2
Ne3 e1 clk vss vss nmos_rvt nfin=2

* output latch stage
No1 r y vdd vdd pmos_rvt nfin=2
No2 r clk o1 vss nmos_rvt nfin=2
No3 o1 y vss vss nmos_rvt nfin=2

* output buffer
Nb1 qn r vdd vdd pmos_rvt nfin=2 $ fan-out of three to the output stage
Nb2 qn r vss vss nmos_rvt nfin=2 $ fan-out of three to the output stage
Nb3 q qn vdd vdd pmos_rvt nfin=6 $ 22 ps rise into the TDC stop and logic clock at ss
Nb4 q qn vss vss nmos_rvt nfin=6 $ 17 ps fall into the same load at ss

* wire loads
Cu1 u1 vss {0.15f*wscale}
Cx x vss {0.15f*wscale}
Cy y vss {0.15f*wscale}
Ce1 e1 vss {0.15f*wscale}
Cr r vss {0.15f*wscale}
Co1 o1 vss {0.15f*wscale}
Cqn qn vss {0.15f*wscale}
.ends lasma_retime
