# The law about 3.5 GHz missed its codes at a crossing

## Symptom

In the first `make crossings` (809b35c) the phase bench stopped at ff, 125 °C and 0.665 V on both supplies with
"the law fitted about coarse 28 puts 3.5e9 Hz at coarse 24, outside the measured codes", so its three rows were not
measured there. Every other bench and crossing ran to its end.

## Cause

The law about one frequency starts from the coarse code that the ring's own constants give for the target, and
those constants follow the process corner alone. Hot and at low supply the ring at ff runs about 10% slower than at
the ff corner (the dco bench's nearest coarse code for 3.5 GHz moved from 28 to 24), so the seven measured code sets
lay four coarse codes from the target and the check refused the law.

## Fix

When the fitted law puts the target outside its sets, the bench measures the seven sets once more about the law's
own pick, and that second law must hold its pick among its own sets or the bench fails. At the corners the first
sets already hold the pick, so nothing runs twice there. The phase bench then ran at that crossing (signoff sim of
ff65bed's tree with `--at temp=125 --at vdd=0.665 --at vdda=0.665`).
