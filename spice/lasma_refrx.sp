* LASMA reference receiver

.subckt lasma_refrx ref_in ref_clk vdd vss

* input inverter
Nip ri ref_in vdd vdd pmos_rvt nfin=2 $ half the driver, a fan-out of two
Nin ri ref_in vss vss nmos_rvt nfin=2 $ equal fins, threshold within 12 mV of the reference's 0.35 V mid-swing

* output driver
Nop ref_clk ri vdd vdd pmos_rvt nfin=4 $ 22 ps rise into the TDC start and logic clock at ss
Non ref_clk ri vss vss nmos_rvt nfin=4 $ 17 ps fall into the same load at ss

* wire loads
Cri ri vss {0.15f*wscale}
.ends lasma_refrx
