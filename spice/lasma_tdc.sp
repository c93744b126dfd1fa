* LASMA TDC

* line inverter
.subckt lasma_tdc_inv a y vdd vss
Np y a vdd vdd pmos_slvt nfin=1 $ two stages make the tap, 8.3 ps at tt, 6.5 at ff, 11.2 at ss
Nn y a vss vss nmos_slvt nfin=2 $ one fin gave 12.3 ps at ss, and rvt stages 14 ps at tt
.ends lasma_tdc_inv

* sense-amplifier flop
* A flop decides on whichever input falls, so each flop reads its own node that falls on a rising start (inn)
* and the node after it (inp). Flops on adjacent pairs of one-stage taps flip two at a time.
.subckt lasma_tdc_saff inp inn stop foot q vdd vss
Nip xp inp foot vss nmos_slvt nfin=2 $ two fins centre the tap in 6 to 12 ps over corners, one gives 6.06 ps at ff
Nin xn inn foot vss nmos_slvt nfin=2 $ matches Nip
Nlp dp dn xp vss nmos_slvt nfin=1 $ slvt, so xp and xn leak to a defined level in reset, rvt fails the operating point at ff
Nln dn dp xn vss nmos_slvt nfin=1 $ matches Nlp
Nsh xp vdd xn vss nmos_rvt nfin=1 $ keeps a path to the foot after the deciding input turns off, else the flop can stall half-way
Nlpp dp dn vdd vdd pmos_slvt nfin=1 $ restores the losing side to vdd
Nlpn dn dp vdd vdd pmos_slvt nfin=1 $ matches Nlpp
Nrp dp stop vdd vdd pmos_slvt nfin=1 $ precharge, done within the benches' 150 ps low time
Nrn dn stop vdd vdd pmos_slvt nfin=1 $ matches Nrp
Cxp xp vss {0.15f*wscale}
Cxn xn vss {0.15f*wscale}
Cdp dp vss {0.15f*wscale}
Cdn dn vss {0.15f*wscale}

* output latch
Nsq q dp vdd vdd pmos_slvt nfin=2 $ sets q, two fins overpower the one-fin keeper nmos
Nsb qb dn vdd vdd pmos_slvt nfin=2 $ resets q, matches Nsq
Nkqp q qb vdd vdd pmos_slvt nfin=1 $ keeper
Nkqn q qb vss vss nmos_slvt nfin=1 $ keeper, drives the logic input
Nkbp qb q vdd vdd pmos_slvt nfin=1 $ keeper
Nkbn qb q vss vss nmos_slvt nfin=1 $ keeper
Cqb qb vss {0.15f*wscale}
.ends lasma_tdc_saff

.subckt lasma_tdc start stop q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* delay line
X0 start n0 vdd vss lasma_tdc_inv
X1 n0 n1 vdd vss lasma_tdc_inv
X2 n1 n2 vdd vss lasma_tdc_inv
X3 n2 n3 vdd vss lasma_tdc_inv
X4 n3 n4 vdd vss lasma_tdc_inv
X5 n4 n5 vdd vss lasma_tdc_inv
X6 n5 n6 vdd vss lasma_tdc_inv
X7 n6 n7 vdd vss lasma_tdc_inv
X8 n7 n8 vdd vss lasma_tdc_inv
X9 n8 n9 vdd vss lasma_tdc_inv
X10 n9 n10 vdd vss lasma_tdc_inv
X11 n10 n11 vdd vss lasma_tdc_inv
X12 n11 n12 vdd vss lasma_tdc_inv
X13 n12 n13 vdd vss lasma_tdc_inv
X14 n13 n14 vdd vss lasma_tdc_inv
X15 n14 n15 vdd vss lasma_tdc_inv
X16 n15 n16 vdd vss lasma_tdc_inv
X17 n16 n17 vdd vss lasma_tdc_inv

* front stage loads
Nd0 foot n0 foot vss nmos_slvt nfin=2 $ sampler input gate, so the front stages shape n1 as the line shapes every node
Nd1 foot n1 foot vss nmos_slvt nfin=2 $ same for n1, else the first tap runs 6% long

* sampling foot
Nfp foot stop vdd vdd pmos_rvt nfin=2 $ only lifts the foot in reset, off the sampling path
Nfn foot stop vss vss nmos_rvt nfin=8 $ a fin for each sampler, they all draw at once

* samplers, one every two stages
Xs0 n3 n2 stop foot q0 vdd vss lasma_tdc_saff
Xs1 n5 n4 stop foot q1 vdd vss lasma_tdc_saff
Xs2 n7 n6 stop foot q2 vdd vss lasma_tdc_saff
Xs3 n9 n8 stop foot q3 vdd vss lasma_tdc_saff
Xs4 n11 n10 stop foot q4 vdd vss lasma_tdc_saff
Xs5 n13 n12 stop foot q5 vdd vss lasma_tdc_saff
Xs6 n15 n14 stop foot q6 vdd vss lasma_tdc_saff
Xs7 n17 n16 stop foot q7 vdd vss lasma_tdc_saff

* wire loads
Cn0 n0 vss {0.15f*wscale}
Cn1 n1 vss {0.15f*wscale}
Cn2 n2 vss {0.15f*wscale}
Cn3 n3 vss {0.15f*wscale}
Cn4 n4 vss {0.15f*wscale}
Cn5 n5 vss {0.15f*wscale}
Cn6 n6 vss {0.15f*wscale}
Cn7 n7 vss {0.15f*wscale}
Cn8 n8 vss {0.15f*wscale}
Cn9 n9 vss {0.15f*wscale}
Cn10 n10 vss {0.15f*wscale}
Cn11 n11 vss {0.15f*wscale}
Cn12 n12 vss {0.15f*wscale}
Cn13 n13 vss {0.15f*wscale}
Cn14 n14 vss {0.15f*wscale}
Cn15 n15 vss {0.15f*wscale}
Cn16 n16 vss {0.15f*wscale}
Cn17 n17 vss {0.15f*wscale}
Cfoot foot vss {0.15f*wscale}
.ends lasma_tdc
