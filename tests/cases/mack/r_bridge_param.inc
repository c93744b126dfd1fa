* Bank file of the good.cfg solution with the r_bridge line that mack no longer takes
.param cu_coarse=0.1f
.param cb1=3f
.param cu_middle=0.06758405478f
.param cb2=1f
.param cu_fine=0.03259267972f
.param r_bridge=1000000
