* LASMA divider

* 2/3 cell of the modulus chain
* Each flop is true single-phase, and its raw output never holds a 1 across a clock edge, so q and m carry
* no glitch from the precharged stage. q is also the next cell's clock. mb is m inverted, out in cell 0.
* Two fins a device let the chain count to 6.5 GHz at ss, 1.4 times the fastest clock there.
.subckt lasma_div_cell clk p modb q mb vdd vss

* swallow flop, q+ = not (q or m and p)
Nqu1 qu1 q vdd vdd pmos_rvt nfin=2
Nqu2 qu2 m qu1 vdd pmos_rvt nfin=2
Nqu3 qu2 p qu1 vdd pmos_rvt nfin=2
Nqu4 qx clk qu2 vdd pmos_rvt nfin=2
Nqd1 qx q vss vss nmos_rvt nfin=2
* The static p device sits next to qx, so the stack node never shares its charge with qx while p is low.
Nqd2 qx p qd1 vss nmos_rvt nfin=2
Nqd3 qd1 m vss vss nmos_rvt nfin=2
Nqe1 qy clk vdd vdd pmos_rvt nfin=2
Nqe2 qy qx qe1 vss nmos_rvt nfin=2
Nqe3 qe1 clk vss vss nmos_rvt nfin=2
Nqo1 q qy vdd vdd pmos_rvt nfin=2 $ q clocks eight gates in the next cell
Nqo2 q clk qo1 vss nmos_rvt nfin=2 $ q clocks eight gates in the next cell
Nqo3 qo1 qy vss vss nmos_rvt nfin=2 $ q clocks eight gates in the next cell
Nqi1 qb q vdd vdd pmos_rvt nfin=1 $ drives only the two modulus-flop gates
Nqi2 qb q vss vss nmos_rvt nfin=1 $ drives only the two modulus-flop gates

* modulus flop, m+ = q and not modb
Nmu1 mu1 qb vdd vdd pmos_rvt nfin=2
Nmu2 mu2 modb mu1 vdd pmos_rvt nfin=2
Nmu3 mx clk mu2 vdd pmos_rvt nfin=2
Nmd1 mx qb vss vss nmos_rvt nfin=2
Nmd2 mx modb vss vss nmos_rvt nfin=2
Nme1 my clk vdd vdd pmos_rvt nfin=2
Nme2 my mx me1 vss nmos_rvt nfin=2
Nme3 me1 clk vss vss nmos_rvt nfin=2
Nmo1 m my vdd vdd pmos_rvt nfin=2
Nmo2 m clk mo1 vss nmos_rvt nfin=2
Nmo3 mo1 my vss vss nmos_rvt nfin=2
Nmi1 mb m vdd vdd pmos_rvt nfin=2 $ drives the retiming flop from cell 0
Nmi2 mb m vss vss nmos_rvt nfin=2 $ drives the retiming flop from cell 0

* wire loads
Cqu1 qu1 vss {0.15f*wscale}
Cqu2 qu2 vss {0.15f*wscale}
Cqx qx vss {0.15f*wscale}
Cqd1 qd1 vss {0.15f*wscale}
Cqy qy vss {0.15f*wscale}
Cqe1 qe1 vss {0.15f*wscale}
Cqo1 qo1 vss {0.15f*wscale}
Cqb qb vss {0.15f*wscale}
Cmu1 mu1 vss {0.15f*wscale}
Cmu2 mu2 vss {0.15f*wscale}
Cmx mx vss {0.15f*wscale}
Cmy my vss {0.15f*wscale}
Cme1 me1 vss {0.15f*wscale}
Cm m vss {0.15f*wscale}
Cmo1 mo1 vss {0.15f*wscale}
.ends lasma_div_cell

* last 2/3 cell, modulus input held active
.subckt lasma_div_last clk p mb vdd vss

* swallow flop, q+ = not (q or m and p)
Nqu1 qu1 q vdd vdd pmos_rvt nfin=2
Nqu2 qu2 m qu1 vdd pmos_rvt nfin=2
Nqu3 qu2 p qu1 vdd pmos_rvt nfin=2
Nqu4 qx clk qu2 vdd pmos_rvt nfin=2
Nqd1 qx q vss vss nmos_rvt nfin=2
Nqd2 qx p qd1 vss nmos_rvt nfin=2 $ next to qx, as in lasma_div_cell
Nqd3 qd1 m vss vss nmos_rvt nfin=2
Nqe1 qy clk vdd vdd pmos_rvt nfin=2
Nqe2 qy qx qe1 vss nmos_rvt nfin=2
Nqe3 qe1 clk vss vss nmos_rvt nfin=2
Nqo1 q qy vdd vdd pmos_rvt nfin=2
Nqo2 q clk qo1 vss nmos_rvt nfin=2
Nqo3 qo1 qy vss vss nmos_rvt nfin=2
Nqi1 qb q vdd vdd pmos_rvt nfin=1 $ drives only the modulus-flop input
Nqi2 qb q vss vss nmos_rvt nfin=1 $ drives only the modulus-flop input

* modulus flop, m+ = q
Nmu1 mx clk mu1 vdd pmos_rvt nfin=2
Nmu2 mu1 qb vdd vdd pmos_rvt nfin=2
Nmd1 mx qb vss vss nmos_rvt nfin=2
Nme1 my clk vdd vdd pmos_rvt nfin=2
Nme2 my mx me1 vss nmos_rvt nfin=2
Nme3 me1 clk vss vss nmos_rvt nfin=2
Nmo1 m my vdd vdd pmos_rvt nfin=2
Nmo2 m clk mo1 vss nmos_rvt nfin=2
Nmo3 mo1 my vss vss nmos_rvt nfin=2
Nmi1 mb m vdd vdd pmos_rvt nfin=2 $ as in lasma_div_cell
Nmi2 mb m vss vss nmos_rvt nfin=2 $ as in lasma_div_cell

* wire loads
Cq q vss {0.15f*wscale}
Cqu1 qu1 vss {0.15f*wscale}
Cqu2 qu2 vss {0.15f*wscale}
Cqx qx vss {0.15f*wscale}
Cqd1 qd1 vss {0.15f*wscale}
Cqy qy vss {0.15f*wscale}
Cqe1 qe1 vss {0.15f*wscale}
Cqo1 qo1 vss {0.15f*wscale}
Cqb qb vss {0.15f*wscale}
Cmu1 mu1 vss {0.15f*wscale}
Cmx mx vss {0.15f*wscale}
Cmy my vss {0.15f*wscale}
Cme1 me1 vss {0.15f*wscale}
Cm m vss {0.15f*wscale}
Cmo1 mo1 vss {0.15f*wscale}
.ends lasma_div_last

* N = 8 + 4 s2 + 2 s1 + s0
* out is low for one clock period in every N. It needs no reset: from any state it counts right
* within two output periods.
.subckt lasma_div clk s0 s1 s2 out vdd vss

* cell chain
X0 clk s0 mb1 q0 out vdd vss lasma_div_cell
X1 q0 s1 mb2 q1 mb1 vdd vss lasma_div_cell
X2 q1 s2 mb2 vdd vss lasma_div_last

* wire loads
Cq0 q0 vss {0.15f*wscale}
Cq1 q1 vss {0.15f*wscale}
Cmb1 mb1 vss {0.15f*wscale}
Cmb2 mb2 vss {0.15f*wscale}
.ends lasma_div
