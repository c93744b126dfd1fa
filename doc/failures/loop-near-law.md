# Loop bench on a law fitted about 3.0 GHz alone

## Symptom

In the CI run of ce45ba8 the loop bench failed at tt and ff. Its block runs fitted the DCO law to the seven code
sets about 3.0 GHz that the settling bench uses (`dco_law.sh near`), and the check of the law's codes at the loop's
2 ps step read 2.984 GHz at tt and 2.986 GHz at ff where the law gave 3.000 and 3.008 GHz. The lock point then lay
at fine -72 and -105, and three middle steps towards it did not bring it into fine 18 to 45. At tt the second
check deck also stopped on "timestep too small" at its last time point. At ss the same bench locked and read 9.63%
(`signoff sim` at ffd77f0), with the fourth sample 0.16 ps past flop 5's flip, where the transistor loop read +1 and
the model +3.

## Cause

The law about one frequency takes two periods a hold at the step of its fastest code set, which is coarser than
the loop deck's 2 ps, and fits its two constants to those seven sets alone. That leaves about 0.5% between the law
and the loop's own check, more than three middle steps can take up. The law over the whole band is fitted to 18
code sets and the middle and fine ends near 3 GHz, and at every corner its codes reach the window within the check's
middle steps.

## Fix

The loop bench keeps the law over the whole band. The phase bench keeps the law about 3.5 GHz, since it runs no
check of its codes and only needs the zero-offset sample within 1.5% of the target (3.4905 GHz in the same CI run).
The loop bench's share of the CPU cut made with this change is lost.
