# Logic misses 250 MHz at the slow corner

## Symptom

The first runs of the stock flow routed the logic with no violation, but the routed logic missed setup by 3.73 ns at
the slow corner (ASAP7 SS Liberty, 0.63 V, 100 C) and by 0.77 ns at the fast corner, with the clk_ref period of 4 ns
and the 5% derate (flow bench, 11c311f). Hold was met at both corners. The flow's repair after the tree and after
global routing made no headway on the worst paths, and spent about 1000 of the run's 3370 CPU s trying.

## Cause

Two groups of paths were too deep for one reference period. The TDC word is captured on the falling edge of clk_ref
and used on the next rising edge, so everything after it gets half a period. MIDDLE's path from the word through its
crossing logic, its combinational division of the crossing's sum, the level, the carry into coarse and the placing of
the kicked code on the banks needed about 5 ns of logic at the slow corner against 2 ns. NORM worked out the match,
the bow and the fine gain from the legs' times in one cycle through a division and three multipliers, about 7.5 ns
against 4 ns. TRACK's filter, four adders after the word, needed about 2.8 ns against 2 ns. Timing of each step
below is that of the placed logic before repair, at the slow corner with ideal clocks (OpenSTA on the flow's
3_place.odb with placement parasitics).

## Attempts

1. Sizing and threshold swaps in the flow's repair (11c311f): -3.73 ns routed. A factor of two is out of their
   reach.
2. NORM's arithmetic over registered cycles, TRACK's filter worked out ahead for each of its nine error values, and
   MIDDLE reading the word a cycle later, with its division from registers: -0.94 ns placed, all of it in MIDDLE's
   path from the division to the bank codes.
3. MIDDLE's division a cycle ahead (both outcomes of the sum's next step divided, the side picks one), and its carry
   and placing worked out in parallel, and the first stage of NORM's two divisions split off: no violation placed,
   and routed with no violation, setup slack 0.149 ns at slow and 0.483 ns at fast, hold slack 0.065 and 0.018 ns
   (flow bench on 92be46e and these changes, 45% utilisation, 2180 CPU s). At 30% utilisation and a density of
   0.45 the slacks read 0.144, 0.479, 0.064 and 0.019 ns and the run took about 1790 CPU s, 1478 of them in the
   detailed router against 1774, so the flow now places at 30%.

Each change to the filter and to MIDDLE's division and placing gives the same codes: the logic bench's every case
printed the same lines before and after (model around the RTL, `signoff sim` at tt of 7b9872e against the filter
alone, and of the first MIDDLE change against the later ones). MIDDLE's extra cycle and NORM's waits do change the
sequence (logic's user guide, MIDDLE and NORM).

## Fix

rtl/lasma_pi_filter.sv, rtl/lasma_middle_settle.sv, rtl/lasma_normaliser.sv and the STATUS register's copy of the word
in rtl/lasma_logic.sv. The cost is time in calibration: in the Icarus lock cases MIDDLE took 74 to 183 cycles
against 57 to 97 and NORM 15 to 25 cycles more, so lock came 482 to 654 cycles after a restart against 424 to 578
(Icarus, the lock cases of tests/suite_rtl.sh at 7b9872e and at 92be46e). In the logic bench's population case 9 of
5040 runs retried a MIDDLE try against none, and the worst lock took 840 cycles against 718 (model around the RTL).
The lock-time row of the model bench judges the whole effect at every corner.
