* Inverters of four and eight units and of four fingers at the same fins, and a bank cell

* unit of 8 fins
.subckt unit8 a y vdd vss
Nn y a vss vss nmos_slvt nfin=8
Np y a vdd vdd pmos_slvt nfin=8 $ as the pull-down
.ends unit8

* unit of 4 fins
.subckt unit4 a y vdd vss
Nn y a vss vss nmos_slvt nfin=4
Np y a vdd vdd pmos_slvt
+ nfin=4
.ends unit4

* switch with its fins set by the instance
.subckt cell top gate vss nf=1
Ns top gate vss vss nmos_rvt nfin={nf}
.ends cell

* four units of 8 fins
.subckt inverter_four a y vdd vss
X0 a y vdd vss unit8
X1 a y vdd vss unit8
X2 a y vdd vss unit8
X3 a y vdd vss unit8
.ends inverter_four

* eight units of 4 fins
.subckt inverter_eight a y vdd vss
X0 a y vdd vss unit4
X1 a y vdd vss unit4
X2 a y vdd vss unit4
X3 a y vdd vss unit4
X4 a y vdd vss unit4
X5 a y vdd vss unit4
X6 a y vdd vss unit4
X7 a y vdd vss unit4
.ends inverter_eight

* four fingers of 8 fins
.subckt inverter_fingers a y vdd vss
Nn y a vss vss nmos_slvt nfin=8 nf=4
Np y a vdd vdd pmos_slvt nfin=8 nf=4
.ends inverter_fingers
