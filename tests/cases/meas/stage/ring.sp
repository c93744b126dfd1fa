* Ring cell with one node's stage for the stage and fins tests
* Node p0 has two main units from p135 (8 n and 8 p fins), one cross unit from p180 (4 n and 12 p fins), a
* bank of three switches and one bias resistor behind bit buffers, and two loads.

.param wide=3

.subckt unit_main a y vdda vss
Nn y a vss vss nmos_slvt nfin=4
Np y a vdda vdda pmos_slvt nfin=4 $ equal to the pull-down
.ends unit_main

.subckt unit_cross a y vdda vss size=2
Nn y a vss vss nmos_slvt nfin={size}
Np y a vdda vdda pmos_slvt
+ nfin={size * wide}
.ends unit_cross

.subckt switch_cell top gate vss nf=1
Cu top bottom 1f
Ns bottom gate vss vss nmos_rvt nfin={nf}
Cw bottom vss 0.15f
.ends switch_cell

.subckt node_bank node c0 c1 m0 vss
Xc0 node c0 vss switch_cell nf=2
Xc1 node c1 vss switch_cell nf = 4
Cb node mid 10f
Rmid mid vss 1meg
Xm0 mid m0 vss switch_cell
.ends node_bank

.subckt buffer a y vdda vss
Nn1 x a vss vss nmos_rvt nfin=2
Np1 x a vdda vdda pmos_rvt nfin=2
Nn2 y x vss vss nmos_rvt nfin=3
Np2 y x vdda vdda pmos_rvt nfin=3
.ends buffer

.subckt ring p0 p45 p135 p180 c0 c1 m0 vdda vss
Xm_0 p135 p0 vdda vss unit_main
Xm_1 p135 p0 vdda vss unit_main
Xx0b p180 p0 vdda vss unit_cross size=4
Xx0a p0 p180 vdda vss unit_cross
Xload p0 p45 vdda vss unit_main
Xd0 c0 gc0 vdda vss buffer
Xd1 c1 gc1 vdda vss buffer
Xd2 m0 gm0 vdda vss buffer
Xk0 p0 gc0 gc1 gm0 vss node_bank
Xk180 p180 gc0 gc1
+ gm0 vss node_bank
Cw0 p45 vss 0.15f
.ends ring
