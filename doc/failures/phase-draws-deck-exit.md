# Phase bench stopped without an error line

## Symptom

A short run of benches/phase.sh (two mismatch samples, corner ss, outside signoff) measured every sample and then exited with no figure and no error line.

## Cause

The deck that parses sample 1 a second time has no analysis, only the print of the offsets. ngspice ran it to its end and printed the offsets, then "No simulations run!", and exited with 1. lasma_ngspice times ngspice inside a command substitution, so under `set -e` and pipefail the script stopped there without a message.

## Fix

A deck without an analysis ends its control block with `quit 0`, after the end marker that the bench checks.
