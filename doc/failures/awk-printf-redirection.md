# Log line lost to awk's output redirection

## Symptom

The model bench printed "awk: line 1: syntax error at or near ," and an empty list after "stage of p0:", and went on.

## Cause

The line's awk program passed `NR > 1 ? ", " : ""` to printf without parentheses. awk reads a bare `>` in printf's arguments as a redirection to a file, so the program did not parse. The command substitution hid the failure, since the log line's status is not checked.

## Fix

The condition is in parentheses, as `(NR > 1 ? ", " : "")`. Conditions with `>` in print or printf arguments need them.
