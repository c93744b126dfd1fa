# DCO bench without its phase buffers

## Symptom

The first sign-off run of the dco bench stopped in its first transient with "unknown subckt: xb0 p0 y0 vdda 0 lasma_buf". After that was mended, signoff read no figure from a run that had printed all of them.

## Cause

A command bench's $SIGNOFF_NETLIST holds only the cells named in the bench's `cell` key, and the dco bench named lasma_dco alone. The bench printed its figures as `dco.fmin_ghz = ...`, while signoff adds the bench's name itself and looks for `fmin_ghz = ...`.

## Fix

The dco bench's entry needs `cell = ["lasma_dco", "lasma_buf"]`, as the loop and settle benches have. benches/dco.sh prints each figure under its bare name.
