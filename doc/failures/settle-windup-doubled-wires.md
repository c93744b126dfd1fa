# The settling run at ff does not lock with every wire load doubled

## Symptom

In `make wires` of 4d4e4eb and of ff65bed the settling run at ff read locked 0 with every estimated wire load
doubled. The loop held 3.0 GHz within 0.0008% and every TDC sample in range over the last 20 reference cycles, but
the lock flag never rose in the run's 100 cycles. At the estimated loads it rises at cycle 66 (schematic TDC and
receiver, behavioural DCO, divider and retiming flop).

## Cause

The TDC's tap grows from 6.43 to 8.43 ps at 2x, and the gains that the bench sizes on it grow by 1.45 times. The
run starts 10 taps late with the fine code 6 codes off. Through the 25 saturated cycles of the pull-in, KP times
the saturated error holds the fine code at 0 while KI winds the integrator about 11 codes down (about 8 at the
estimated loads, where the fine code does not rail). The phase then rides between errors -1 and -3, which clears
the lock count every few cycles, while the integrator climbs back at under 0.1 code a cycle.

## Attempt 1

The filter integrated a saturated error as 3 units in place of 9, so the integrator would not wind past the match.
At 2x the run at ff then locked at cycle 70 and held it (signoff sim of the settle bench at ff with `--at
wscale=2`), but at the estimated loads lock rose only at cycles 87, 92 and 100 at tt, ss and ff, too late to hold
the last 20 cycles, so all three corners failed the row (signoff sim of the same tree, 5afacba with the change).
The pull-in at the estimated loads relies on the integrator moving fast while the phase is past the window. The
Icarus case pi_response also needed its expected integrator and re-centring time changed. The change was taken
out.

## Status

Open under the pending key wires-settle-ff. A fix has to shorten the pull-in at 2x without slowing it at 1x, for
example an integrator that holds only while the fine code sits at a rail, with re-centring kept reachable.
