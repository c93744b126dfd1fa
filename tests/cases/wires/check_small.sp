* Wire-check test netlist: a load under a local net

.subckt pair a y vdd vss
Nn1 m a vss vss nmos_rvt nfin=2
Np1 m a vdd vdd pmos_rvt nfin=2
Nn2 y m vss vss nmos_rvt nfin=2 $ comment after a device
Np2 y m vdd vdd pmos_rvt
+ nfin=2
Cm m vss {0.015f*wscale}
Cy y vss {0.3f*wscale}
.ends pair

.subckt top in out vdd vss
Xa in mid vdd vss pair
Xb mid out vdd vss pair
Cload out vss {2f*cscale}
Cmid mid 0 {0.15f*wscale}
.ends top
