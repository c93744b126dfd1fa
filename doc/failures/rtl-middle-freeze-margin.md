# MIDDLE's freeze rule without margin at ff, N = 10

## Symptom

After the TDC bench's faster edges moved every flip point about 1.2 ps later, the logic bench's case of MIDDLE frozen at the largest drift its rule allows failed one check on the new ff fit: at N = 10 one freeze (middle offset 0.5) left a drift of 16.8 fine codes, against the quarter of the fine span (16 codes) that R2-1 allows (logic bench on the model, tests/cases/model/fit_ff.txt from the model bench's signoff sim run at ff). On the earlier fits the largest drift was 16 codes or less.

## Cause

MIDDLE froze when the error changed by at most four units over eight held samples. At ff and N = 10 a middle code moves the phase by only 0.63 units a cycle (5 units over eight samples) and a quarter of the fine span is 0.53 units a cycle (4.2 units), so the rule had no margin there, and each sample reads to a unit either side. The freeze fell on the neighbour of the nearest middle code.

## Fix

rtl/lasma_middle_settle.sv freezes on a change of at most two units over eight samples, or of four when the hold before, on the neighbouring code, drifted the other way (the drift changes sign between the two codes, so the held code is one of the two nearest). A change of four with no such crossing steps a whole code and holds again; a step of half a code, as before, rounded back onto the same code in one direction. Threshold two alone was tried first and left two of the 80 lock runs at ss without lock (model, lasma_model lock on the ss fit). With the fix the largest drift at a freeze is 11.0 to 11.8 fine codes at every corner and N in the logic bench (0 failures of 241 checks, on the new fits and on the previous ones), and lock_model's worst lock time is 2.94, 3.04 and 3.14 us at tt, ss and ff (lasma_model lock, seed 1, on the committed fits).
