# Block runs side by side read an empty ngspice start-up file

## Symptom

In the first make wires run (every wire load doubled, in the clone of db9d9cd's CI run), the model bench failed at tt and ff with "part edges_blocks_part failed": the receiver's edge-noise deck stopped at its first device with "Unknown model type bsimcmg_va", so ngspice had loaded no device models. The same bench had passed at every corner in two CI runs.

## Cause

Every script of a bench rewrites .spiceinit in its run folder when it starts (lasma_setup), truncating it first. Since the model bench runs the receiver's and TDC's edge-noise decks in the background beside the DCO law, an ngspice started in the instant that the law's scripts rewrote the file read it empty. A loop rewriting the file in place while another read it gave 110 incomplete reads of 796.

## Fix

lasma_setup writes the file under a temporary name in the run folder and renames it into place, so a reader sees either the old or the new whole file (0 incomplete reads of 1134 in the same loop). The make wires run is to be made again with the fix.
