* Bank values of the DCO as sized by tools/mack, kept as a test input of lasma_meas dcolaw
.param cu_coarse=4.36f
.param cb1=104f
.param cu_middle=0.5505316422f
.param cb2=48f
.param cu_fine=0.9316838813f
