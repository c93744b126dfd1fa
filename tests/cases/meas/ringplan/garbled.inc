* A garbled fine unit
.param cu_coarse=4f
.param cb1=100f
.param cu_middle=0.5f
.param cb2=50f
.param cu_fine=1xf
