# Phase buffer edges into 20 fF

## Symptom

One lasma_buf stage of four 3-fin units, driven by the ring at ss and 3.5 GHz, gave a 61 ps rise and a 46 ps fall (10 to 90%) on a 20 fF load.

## Cause

Twelve fins cannot charge 20 fF in a ring stage's time at 0.665 V and 125 C. A larger first stage would load the ring node and lower the slow corner's top frequency below the band.

## Fix

The first stage stays small, with 4-fin pull-ups to even the edges. On p0 and p90 it drives two lasma_buf stages in parallel, which give 24 ps and 23 ps edges on 20 fF at ss. The other first stages drive a 2.1 fF dummy, the value that gives the same first-stage delay at ss as the two-stage load, within 0.15 ps.
