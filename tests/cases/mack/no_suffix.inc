* Bank file with a capacitor written without the f suffix
.param cu_coarse=0.1f
.param cb1=3e-15
.param cu_middle=0.06758405478f
.param cb2=1f
.param cu_fine=0.03259267972f
