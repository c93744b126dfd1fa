# The switches' noise still rose at 1 THz at ff

## Symptom

The model bench at ff on the eight-unit ring stopped in its ring part with "the density still rises over the sweep's
last decade" from `lasma_meas ringnoise`: at bias point 0 the switches' group read 2.67e-22 A²/Hz at 100 GHz and
4.05e-22 at 1 THz, a rise of 52% against the quarter that the command allows. At ss the same group rose 7% over that
decade.

## Cause

At ff the switches' on-resistance is lower and the capacitances 15% smaller, so the corner above which a bank cell's
current noise into the node flattens lies near 1 THz, at the sweep's end. The leakers' group also rose there, 2.1
times over the decade, but at 5e-32 A²/Hz, ten orders below the node's total.

## Fix

The node's sweep runs to 10 THz, where the switches' group rises 0.7% over the last decade (4.08e-22 A²/Hz at ff,
the same deck run by hand). With `--total`, ringnoise exempts from that refusal a group that stays below a millionth
of the total at the sweep's end, which the leakers' group does at every bias point (2.6e-30 against 6.9e-22 at ff),
and tests of a faint rising group and of a rising group above that share were added.
