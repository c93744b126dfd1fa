# DCO law retry voided by its own error line

## Symptom

With the planted ring fault (a pmos_rvt main pull-up), the model bench at ss ran to its end and printed lock_time = 40 us, but signoff sim reported every model row as "not measured": the command had printed a line starting with "error:" (signoff sim run of the model bench at ss on a copy with the fault, schematic).

## Cause

benches/lib/dco_law.sh runs the law's code sets again with longer holds when a hold is short of cycles. The first run's benches/dco_codes.sh still printed its short hold as "error: code set 0 32 32: fewer than 2 cycles in its hold", and signoff takes any error line of a command as a failed run, even when the retry succeeds.

## Fix

A caller that retries sets DCO_CODES_RETRY=1, and dco_codes.sh then prints the short hold as a "[dco_codes] short hold" note and exits with 3; without it the line stays an error. The retry keeps the first run's step and lengthens the holds to 1.6 times the estimate, which also halved its cost against the first version's margin of 2 (the step then shrank with the margin). The same run on the fault copy then gave lock_time 40 us as a missed row, and the CI run's fault check caught it.
