* LASMA phase buffer stage

* inverter unit
.subckt lasma_buf_unit a y vdda vss
Nn y a vss vss nmos_slvt nfin=6 $ twice the fins cut the stage's offset spread by the root of two; still light on the ring node
Np y a vdda vdda pmos_slvt nfin=8 $ a third over the pull-down evens rise and fall at ss
.ends lasma_buf_unit

* one inverting stage of four units
.subckt lasma_buf a y vdda vss
X0 a y vdda vss lasma_buf_unit
X1 a y vdda vss lasma_buf_unit
X2 a y vdda vss lasma_buf_unit
X3 a y vdda vss lasma_buf_unit
.ends lasma_buf
