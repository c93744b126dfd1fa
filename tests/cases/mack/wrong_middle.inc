* Bank file with cu_middle off by a factor of 2 from the good.cfg solution
.param cu_coarse=0.1f
.param cb1=3f
.param cu_middle=0.1351681096f
.param cb2=1f
.param cu_fine=0.03259267972f
