* Bank values without cb2
.param cu_coarse=4f
.param cb1=100f
.param cu_middle=0.5f
.param cu_fine=1f
