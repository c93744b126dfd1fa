* LASMA block bench, phase buffer

* Own devices at the kit buffer's strength, since trap stalls on the kit cell's parasitic nodes at 50 steps a cycle
.subckt blocks_buffer a y vdd vss
Np1 m a vdd vdd pmos_rvt nfin=2 $ BUFx2_ASAP7_75t_R first stage
Nn1 m a vss vss nmos_rvt nfin=2 $ BUFx2_ASAP7_75t_R first stage
Np2 y m vdd vdd pmos_rvt nfin=6 $ BUFx2_ASAP7_75t_R output, two 3-fin legs
Nn2 y m vss vss nmos_rvt nfin=6 $ BUFx2_ASAP7_75t_R output, two 3-fin legs
Cm m vss {0.15f*wscale}
.ends blocks_buffer
