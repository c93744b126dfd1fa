* LASMA phase buffer stage

.subckt lasma_buf a y vdda vss
Nn y a vss vss nmos_slvt nfin=6 nf=4 $ 24 fins: twice the fins cut the stage's offset spread by the root of two; still light on the ring node
Np y a vdda vdda pmos_slvt nfin=8 nf=4 $ a third over the pull-down evens rise and fall at ss
.ends lasma_buf
