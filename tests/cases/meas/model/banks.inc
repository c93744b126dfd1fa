* Bank values of the DCO as sized by tools/mack, kept as a test input of lasma_meas dcolaw
.param cu_coarse=2.168f
.param cb1=52f
.param cu_middle=0.2831213216f
.param cb2=24f
.param cu_fine=0.4869763503f
