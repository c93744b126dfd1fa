# Lock came back before the loop restarted

## Symptom

In the reference_lost case lock went high 3 cycles after the reference returned, without a new calibration (Icarus, model).

## Cause

The lock flag of the clk_ref domain kept its value while clk_ref was stopped, and lock was gated only by ref_lost. ref_lost cleared as soon as the feedback domain saw the reference count move again, two or three cycles before the reference domain had seen the loss and gone to RESET, and sometimes before it ever did.

## Fix

ref_lost now holds until the reference domain has synchronised it and entered RESET, and the sequencer holds RESET while the synchronised flag is high. The loop then relocked 653 cycles after the reference returned, through RESET.
