Design review
=============

The plan was reviewed before design work began, by reviewers who had no part in it and worked concrete cases through it.
A second review of the plan added cases R2-1 and R2-2, and a review of the revised plan for the logic and the model
added R3-1 to R3-5. A review of the landed loop found R4-1 to R4-5, and a review of the plan to repair them found F1
to F5, each of which refines one of the R4 fixes. A review of the ring repairs found R5-1 to R5-5, and a review of
that repair plan found G1 to G5. A review of the quadrature, retry and flip repairs found R6-1 to R6-5, and a
reading of its repair plan added H1 to H5. The runs with every estimated wire load doubled and at the crossings of
the corners' ranges found W1 to W4. This table keeps each finding with its failing case, its severity, the fix, and the test or run
that covers it. Where the part is not built yet, the cover is the key of its row in ``signoff/pending``.

The logic bench named below is the sign-off bench ``logic``: the Verilated logic closed around the C++ loop model on
the tt, ss and ff fits that the model bench wrote from the schematic (``tests/cases/model``), plus the Icarus cases.
Its case names are those of ``tb/logic_bench.cpp``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Gains set for a 5 MHz proportional crossover (alpha = 0.126 a cycle) give a closed-loop -3 dB point of 7.0
       to 7.4 MHz, and a +10% normalisation error or half a cycle of extra latency passes 8 MHz.
     - blocks bandwidth
     - KP and KI are sized on the discrete-time loop with its real latency (alpha about 0.09, zeta about 1.2), as
       derived in the logic's user guide.
     - The model's rows ``bandwidth`` and ``peaking`` at every N and corner, and the logic bench's case
       ``gain_misread``, which writes NORM's gain 30% low and 30% high and measures the transfer in the model.
   * - DR-2
     - With 9 ps taps a feedback edge 2.04 ns after the reference's rising edge reads 00001111, which a count of ones
       calls zero error with a reversed slope, so MIDDLE can freeze 2 ns from lock.
     - blocks lock time
     - The word is decoded by orientation from its end taps (q0 = 1 and q7 = 0 in range, q0 = 0 early, both high
       late), captured on the falling edge of clk_ref and used at the next rising edge.
     - The tdc bench sweeps the feedback edge over a whole reference period through the RTL decoder at every corner
       (row ``tdc_sign``, 0 errors at tt, ss and ff), and the decoder cases of ``tests/suite_rtl.sh``. About six
       samples a corner, within a line length of half a period late, are counted but not judged: there the word
       reads early, which is as far from lock as late.
   * - DR-3
     - At ff, N = 10, a 64-cycle count resolves 1.56% and a coarse step is about 1%, so the middle bank (+-1.6%)
       rails after a rejected trial and each restart costs about 3 us.
     - blocks lock time
     - The middle span's half covers the search resolution plus one coarse and one middle step at every corner and
       band end, and MIDDLE carries into the coarse bank at code 0 or 63.
     - Rows ``dco_coarse_overlap`` and ``dco_middle_overlap`` of the dco bench at every corner, both met. The span
       target itself is still open: the built middle bank's half span is 1.3 to 2.6 points short at every corner
       (ff, 2.5 GHz: 3.36% against 5.94%), because the fine-step limit caps the middle span, so the fix rests on
       MIDDLE's carry into the coarse bank. With that carry the model's ``lock_time`` row over N = 10 to 14 and 16
       starting phases is met at every corner.
   * - DR-4
     - One mismatch draw for each transistor gives a sigma of 1.9 to 3.5 ps on the 0 to 90 degree spacing at ss,
       so the worst of 30 seeds is 4 to 6 ps against the 4 ps limit.
     - blocks phase_spacing
     - Every ring transistor and every transistor of the 0 and 90 degree buffer paths is built of repeated unit
       instances, each drawing its own offset.
     - The phase bench's 30 seeds at ss (row ``phase_spacing``), which print the sigma and the ring's and the
       buffers' shares. Four units were not enough (R4-1).
   * - DR-5
     - The retiming flop's clock pin on the p0 buffer lengthens only the 0 degree path by 3 to 4 ps at ss.
     - blocks phase_spacing
     - The retiming clock comes from p45, the divider's from p180, and every ring node drives one identical first
       stage with the same fan-out.
     - The phase bench, which runs the ring, buffers, divider and retiming flop as ``lasma_top`` connects them; its
       zero-offset sample prints the systematic spacing error (0.09 ps at ss).
   * - DR-6
     - After MIDDLE the fine code can sit 10 codes from a rail, which under 1 mV of vdda drift rails it and
       restarts the search.
     - drops lock in use
     - In TRACK, when the fine code leaves its central half, the middle bank steps one code and the integrator is
       offset by the measured middle-to-fine ratio in the same cycle.
     - The logic bench's case ``drift``: a frequency ramp of several middle steps, and one across the middle bank's
       major carry, with lock held and each re-centring's phase hit reported.
   * - DR-7
     - A restart skips the initialisation, so TRACK restarts with the fine code railed, a write of N never reaches
       the divider, and cal_fail is never set.
     - blocks relock
     - Every restart passes through RESET's initialisation, and cal_fail is set after three failed attempts.
     - The logic bench's cases ``divider_write`` (a write of N while locked) and ``cal_fail`` (a band that can't
       reach N times the reference ends in cal_fail within the stated count, lock never high).
   * - DR-8
     - A reference that stops in TRACK leaves lock high while the DCO free-runs.
     - wrong clock flagged good
     - A watchdog in the clk_fb domain clears lock and sets ref_lost after four feedback edges without a reference
       edge. Reset is asynchronous.
     - The logic bench's case ``reference_loss`` (the reference stopped in TRACK, and a power-up without it), and
       the Icarus reset case, which counts unknown outputs from the assertion of reset (row ``logic_reset``).
   * - DR-9
     - A four-code phase step at ss still settling in the last eight cycles reads -37.8 dBc at 250 MHz, and with a
       real 2 ps shift the figure reads -30 to -32 dBc.
     - blocks ref_spur
     - The sidebands are taken from the 0 degree edge times after the window's linear phase trend is removed.
     - The spur measurement's own tests in ``tests/suite_meas.sh``: a 2 ps modulation at 250 MHz reads -34.5 dBc,
       and a pure phase ramp reads no sideband.
   * - DR-10
     - The plan's per-corner CPU sums to 255 minutes, and a settling run with the receiver and TDC on transistors
       over 300 ns takes 40 to 47 minutes a corner.
     - costs CI margin
     - The settling run's DCO, divider and retiming flop are event-driven, so the solver steps finely only around
       the receiver's and the TDC's activity, and the loop deck stays small.
     - The CPU time of each bench at tt in the datasheet, and CI's total time.
   * - R2-1
     - At tt, N = 12, MIDDLE starting 2 ns from lock slews at 16 ps a cycle, so the phase crosses the 56 ps TDC
       range in three samples. Two in-range samples leave MIDDLE with 12 MHz of frequency error against a fine
       span of +-8 MHz, and TRACK starts saturated.
     - blocks lock time
     - MIDDLE may be left only when in-range samples at one middle code show a drift within a quarter of the fine
       span, and the lock-time run sweeps the starting phase over a whole reference period.
     - The logic bench's case ``fast_crossing`` (the phase crossing the TDC's range at 16 ps a cycle and faster),
       and the model's ``lock_time`` row, which sweeps 16 starting phases over a reference period at every N.
   * - R2-2
     - At ss a tap is up to 12 ps, so with 2.5 ps of jitter the TDC's mean gain at the lock point is about 0.2 of
       nominal, the locked bandwidth falls far below 3 MHz, and the phase wanders within a tap. A model with
       linear transfer functions and large modulation would pass both rows.
     - blocks bandwidth, jitter
     - Bandwidth, peaking and jitter are to be measured in the time-domain model with the quantised TDC and all
       noise sources, using modulation below half a tap, and the lock point, tap and gains chosen to meet them there.
     - The model's rows ``bandwidth``, ``peaking`` and ``jitter``, from time-domain runs with the TDC's measured
       flip points and every noise source on, and modulation below the phase error's sigma.
   * - R3-1
     - At ss (11.2 ps taps, 1 ps of jitter) an error of ones - 4 has a zero code, so the integrator rests in the
       middle of that code, 5.6 sigma from either boundary, where the gain is nil and the phase wanders over the
       whole code.
     - blocks bandwidth, peaking, jitter
     - The in-range error is odd, 2 ones - 9 (-7 to +5, +-9 saturated), so the only rest point is the boundary
       between the fourth and fifth taps. The tdc, loop and settle benches take flop 4's flip point as the lock
       offset.
     - The decoder cases of ``tests/suite_rtl.sh``, the tdc bench's sign check, and the model's ``bandwidth``,
       ``peaking`` and ``jitter`` rows.
   * - R3-2
     - A dither bounded by half a tap reads 0.31 of the boundary detector's small-signal gain at ss with 1 ps of
       jitter, so gains set from it put the -3 dB point near 22 MHz.
     - blocks bandwidth, peaking
     - NORM's measurement sets only the large-error gains. Within +-1 the filter uses a small-signal gain refined
       in TRACK by correlating a one-code pseudo-random dither with the TDC's sign.
     - The logic bench's case ``refinement_jitter`` (1 and 2.5 ps of jitter, refined gain printed and compared
       with a Gaussian sign detector's), and the model's ``bandwidth`` row, measured after the refinement settles.
   * - R3-3
     - A quarter of the fine span is 16 fine codes at ss, more than the register gains pull before the TDC
       saturates, so the recovery costs about 210 cycles and lock takes 4.2 us.
     - blocks lock time
     - NORM presets the fine integrator from the drift that MIDDLE measured, so TRACK starts near its settled code.
     - The logic bench's case ``middle_drift_freeze`` and the model's ``lock_time`` row.
   * - R3-4
     - At ff, N = 14, the search ends on coarse 27 and MIDDLE freezes at 61 or 62, within about 1 mV of drift of
       the fine bank's rail.
     - drops lock in use
     - MIDDLE freezes only with the middle code in its central half and carries into the coarse bank otherwise, as
       TRACK does.
     - The logic bench's case ``ff_freeze``, which prints the frozen codes at ff for N = 10, 11 and 14.
   * - R3-5
     - With weak large-error gains and one middle ratio measured on the wrong side of the bank's major carry, a
       re-centring offsets the integrator 4 codes too far and the phase leaves the TDC's range for about 60
       cycles.
     - drops lock in use
     - A two-slope filter with tap-normalised gains for errors of 3 or more, and NORM measures the middle-to-fine
       ratio on both sides of the frozen code.
     - The logic bench's case ``drift`` across the middle bank's 31 to 32 carry, with the step there set to 15/19
       of its neighbours.
   * - R4-1
     - With four units a ring transistor the spacing's sigma is 2.04 ps at ss, and seed 12 reads 5.21 ps against
       4 ps (ring 4.4 ps, buffers 0.8 ps).
     - blocks phase_spacing
     - Runs with the offsets on one group alone gave 1.33 ps to the main inverters and 1.56 ps to the
       cross-coupling, so both are split into eight units at the same total fins. The phase bench takes its codes
       from the corner's DCO law on the ring as built.
     - Row ``phase_spacing`` (3.40 ps, sigma 1.68 ps, phase bench at ss), and the dco rows at every corner. The
       three attempts are in the design-failure note on the ring's units.
   * - F2
     - The node-noise deck builds four main and four cross units by hand and sums units 0 to 3, so a split ring
       reads part of its noise, and the ring fault's patch names the unit's old line.
     - lowers the jitter on paper
     - The deck takes every driver of node p0 and the bank on it from the ring's own netlist, checks that its fins
       equal the ring's, and sums every device on the node in groups. The fault patch is rebased on the split
       ring.
     - The model bench's ``jitter`` row at ss, and the ring fault, which fails ``lock_time``.
   * - F3
     - The dco bench runs its stages one after another at 25.2 to 25.8 CPU minutes a corner against its 30-minute
       limit, and the split ring makes every run longer.
     - times out every dco row
     - The two coarse halves, and the middle overflows in several transients at one step, run side by side.
     - The dco bench's run time at every corner in the CI run, and CI's total time.
   * - R4-2
     - Each bank node carries two ideal 1 MOhm resistors to hold the bridged nodes' DC level, and the kit has no
       resistor device.
     - ring can't be built
     - The middle and fine nodes are held by kit devices, sized in ``lasma_dco_bank``.
     - The dco rows at every corner, and the recorded runs of the nodes' DC levels and the frequency's drift after a
       start and after a middle-code step (``make dco-levels``).
   * - R4-3
     - The model's TDC flips come from ramps, while in the loop the receiver and the retiming flop drive the TDC,
       so at ff flop 5 flips over 1.2 ps later than its fit and the model makes one correction too many (15.4%,
       20.26% at 2x wires).
     - blocks model_agreement
     - The model bench's flips part drives ``lasma_detector`` (receiver, TDC, retiming flop and its p45 buffer, with
       the top level's loads) from a reference source, p45 replayed from the ring run and a divider-output source.
       The fit and the loop bench's lock offset, taps and step take their flips from it.
     - model_agreement 2.86, 0.88 and 6.10% at tt, ss and ff (loop bench, CI run of 07ab60b), and 6.54% at ff with
       doubled wires (``signoff sim`` of 07ab60b with ``--at wscale=2``).
   * - F4
     - Fitting the flips at the loop deck's 2 ps step would carry that step's error into every model row.
     - moves every model row
     - The flips are searched to 1/32 ps at a 0.5 ps step. At 0.25 ps no flip moved by more than 0.034 ps at tt, ss
       or ff. A one-off loop run at ff at a 1 ps step stands beside the agreement.
     - The time-step section of the TDC flip record (schematic, commit 744d819), every model row in the CI run of
       07ab60b, whose fits take these flips, and the 1 ps loop run at ff (``signoff sim`` at c481c83, 1.84%).
   * - R4-4
     - On the ff fit with the DCO gain scaled by 0.9985, MIDDLE's first kick does not trap the phase and the
       attempt starts again from the search (5.8 us).
     - blocks lock_time
     - A MIDDLE try that has not frozen within 256 cycles, or carries past a coarse rail, is retried once in the
       same attempt, from the held coarse code or its neighbour on the level's side, keeping the level. Only a
       failed second try fails the attempt. EVENTS counts the retries.
     - The logic bench's case ``population``: each fit with the gain scaled by 0.99 to 1.01 and the law shifted by
       quarters of a coarse code, N = 10 to 14, four phases, 5040 runs with 0 retries, 0 restarts and the slowest
       lock at cycle 877 (run of ``bash tb/logic_bench.sh`` at 7acd061, model). Its wide form (``--wide``, 78720
       runs) gave 15 retries, 0 restarts and 959 cycles at b7e01b2, against 1 restart and 1388 cycles (5.55 us)
       with the logic of 9ad846e. On the fits of the CI run of 07ab60b the case gave 0 retries, 0 restarts and
       862 cycles, and the wide form 11 retries, 0 restarts and 988 cycles. The row ``lock_time`` read 3.484, 3.332
       and 3.412 us at tt, ss and ff in that CI run.
   * - F1
     - A retry that waits for MIDDLE's 320-cycle limit and skips only RESET and COARSE still ends near 4.2 us.
     - blocks lock_time
     - The try's limit is 256 cycles, above the longest try that froze on the committed fits (239 cycles in the
       population case, 240 in the model's lock runs at ff). The second try starts from the retry's code with the
       first try's level and the 8-code kick, with MIDDLE's fail flag low. An attempt is at most 1672 cycles (1832 with NORM's limit of 384, W1) and
       cal_fail rises within 5016 cycles (5496 with W1; the logic's user guide, Restarts and cal_fail).
     - The Icarus cases ``middle_retry`` (retry 257 cycles into MIDDLE, lock at cycle 953 in the same attempt),
       ``middle_fails`` (the second try ends in RESET 513 cycles into MIDDLE, cal_fail at cycle 2815),
       ``middle_retry_code`` (the retry's coarse code and level on either side of the bank and in its middle) and
       ``calibration_fails``, and the retried runs of the case ``population --wide`` (slowest lock at cycle 959).
   * - R4-5
     - At tt the settling run ends with 26 samples at one code, short of the lock detector's 32, so lock is never
       said.
     - settle row met without lock
     - The run lasts the slowest corner's lock plus the row's 20-cycle window, and the row reads the lock flag.
       At tt the flag was also late because d_cosim dropped three reference edges next to a feedback edge; the
       settling co-simulation's output delay is now 3 ps, above the deck's largest step.
     - Row ``settle`` at every corner (100 cycles, lock rising at cycles 69, 69 and 65 at tt, ss and ff in
       ``signoff sim`` runs of the settle bench, schematic), and the co-simulation case ``cosim_crossing`` of the
       project's tests.
   * - F5
     - A run that ends when the flag rises holds it for less than the detector's 8-cycle loss count.
     - lock read as held
     - The flag must stay high, and the logic in TRACK, through the whole window.
     - Row ``settle``, read by ``lasma_meas locklog`` (with tests), which starts its window 12 cycles after the
       latest rise measured at any corner, past the detector's 8-cycle loss count.
   * - R5-1
     - The phase bench drew 20 mV on every transistor instance, so splitting a device into units at the same fins
       lowered its spread in the bench though not in silicon. The move from four to eight units a ring inverter
       (5.21 to 3.41 ps) was that effect alone. Drawn as sigma = 56.6 mV over the root of the fins, the landed ring
       reads 4.38 ps worst of 30 seeds at ss.
     - blocks phase_spacing
     - Every instance draws 56.6 mV / sqrt(nfin), never less than 20 mV, and the cure is area: more fins in the
       ring and the phase buffers, with the banks scaled to keep the band and the fine step.
     - Rows ``phase_spacing`` and ``phase_mismatch_sigma`` (phase bench at ss: 2.46 ps worst, sigma 1.11 ps, with
       every ring inverter and buffer stage at twice the fins, in 8-fin units in the ring), the dco rows at every corner,
       ``power`` (4.88 mW) and ``jitter`` (2.11 ps), all in the CI run of 0c5704b. The attempts are in the
       design-failure note on the ring's units.
   * - G3
     - Eight units at the same fins divide each ring share of the sigma by the square root of two, which predicts
       1.54 ps against the 1.51 ps measured, so the per-instance draw explains the whole gain.
     - phase row met on paper
     - As R5-1. A test shows that four and eight units of one inverter at the same fins give the same inverter
       sigma under the rule.
     - The phase bench's rule tests in ``tests/``.
   * - R5-2
     - At ss the law's codes ran at 3.0045 GHz and the lock point fell at fine 56, outside TRACK's central half, so
       the first update carried to the next middle code with the reset ratio, and ``model_agreement`` judged a
       carry (16.7%).
     - blocks model_agreement
     - The loop bench accepts the law's codes only with the lock point within fine 18 to 45, and otherwise steps the
       middle code one towards it and checks again.
     - Row ``model_agreement`` at every corner (5.7, 8.3 and 12.5% at tt, ss and ff in the CI run of 0c5704b). The
       step run prints its middle and coarse code changes and fails on any (none at any corner in that run). The
       window's arithmetic is ``lasma_meas lockpoint``, with tests.
   * - G1
     - Moving the middle code after the law check leaves the model's frequency, the gains and the lock-point
       arithmetic one middle step (about 6 ps a cycle) off the codes that run.
     - moves model_agreement
     - The codes are centred where they are chosen, so every derived figure is measured on the codes that run.
     - As R5-2.
   * - G2
     - A preset run skips NORM, so a carry in the step uses the reset ratio of 16 fine codes against about 20 at ss.
     - moves model_agreement
     - No carry in the step run, as R5-2.
     - As R5-2.
   * - R5-3
     - ``lock_time`` judged one seed. On the committed fits other seeds lock later, 3.78 us at ff against 3.16 us
       on the sign-off seed.
     - lock_time margin 5.5%
     - The row's figure is the worst over a fixed list of seeds a corner, with the distribution and the worst
       run's cycles by state printed.
     - Row ``lock_time`` at every corner, worst over seeds 1 to 64 (3.34, 3.16 and 3.45 us at tt, ss and ff in the
       CI run of 0c5704b). The margin under 20% at tt and ff, set by MIDDLE and NORM, is pending key
       ``plan-middle-norm-cycles``.
   * - R5-4
     - The node-noise deck rebuilds p0's stage with a netlist reader of about 980 lines, a second description of
       the ring.
     - a second ring to keep right
     - The deck instantiates ``lasma_dco`` with its nodes held and groups ngspice's per-device noise by instance.
     - The model bench in the CI run of 656a484: at every corner the DCO's white phase noise within 0.0006 dB of the
       old deck's in the CI run of 1ff1b1b and its flicker power within 1e-5, jitter 1.81, 2.13 and 1.38 ps (design
       note on the ring noise from the DCO's own netlist). ``tests/suite_noise.sh`` groups a kit deck of known
       resistors and a transistor, and ``tests/suite_meas.sh`` tests ``noisegroups`` and ``ringnoise``. The stage
       reader is removed.
   * - R5-5
     - CI's benches spent about 245 CPU minutes, and on two cores the whole run took 163.9 minutes against CI's 120.
     - no landing on two cores
     - Cut CPU without dropping a measurement, and size the benches' time-outs and side-by-side runs for two cores.
     - The CPU table in ``doc/cpu.md``: two whole CI runs back to back on one host, c9ddba7 with 9382 CPU s and 2e86722 with 14227 s after it (65.9%; 62.8% of the 14938 s of an earlier run of 2e86722 on the same host), and every time-out at least 3.5 times its bench's CPU a corner. A two-core host one and three quarters times slower stays out of
       reach (pending key ``ci-two-cores``).
   * - G4
     - The named cuts fall far short of a two-core CI, and open work adds a longer settling run, the TDC flips with
       their drivers, the flow and two faults.
     - no landing on two cores
     - Each bench's CPU over its whole process tree goes into a table with its cut and what open work adds. The dco
       bench's cut comes from its coarse halves alone.
     - Every bench prints ``cpu_tree_s`` and ``wall_s`` (``lasma_cpu_figures``, with tests), and the CPU table gives
       them a corner with what the flow and the two faults to come add. The dco bench's cut came from fingers; its
       coarse halves and middle overflows keep their steps.
   * - G5
     - Each bench's time-out is wall time set on eight cores, and on two cores the settling bench alone comes near
       its 45 minutes.
     - benches time out on two cores
     - Set every time-out from the bench's two-core wall time with a factor of two, and size side-by-side runs from
       the core count.
     - Every time-out is at least 3.5 times the bench's CPU a corner in CI (R6-1), and each bench runs its parts
       within the thread budget that signoff gives it (``lasma_jobs`` and ``lasma_pool_start``, with tests).
   * - R6-1
     - The CI of 07ab60b took 35.5 minutes and 245 CPU minutes on its host, and the same benches 64.3 minutes and
       427 CPU minutes on another, where the dco bench and the settling run used 24 of their 32-minute time-outs.
     - CI lands on one host alone
     - CI's CPU falls to at most three quarters of 2e86722's, judged by two whole CI runs on one host, and every
       time-out is at least 3.5 times the bench's CPU a corner.
     - The CPU table in ``doc/cpu.md``: two whole CI runs back to back on one host, c9ddba7 with 9382 CPU s and 2e86722 with 14227 s after it (65.9%; 62.8% of the 14938 s of an earlier run of 2e86722 on the same host), and every time-out at least 3.5 times its bench's CPU a corner.
   * - H1
     - Half of that CPU lies where fingers do not reach (flip searches, settling run, tdc and phase benches), and
       pairs at tt flatter a cut, since the flips at ss cost twice those at tt.
     - cut overstated
     - The cut is judged on whole CI runs. Beside the fingers, the loop bench searches its flips to 1/4 ps, a flip
       run that has not resolved runs again alone, and each bench runs its parts one after another under signoff,
       whose eight runs at once already fill eight cores.
     - As R6-1. The dco bench at tt took 637 CPU s in the CI run of 59ad4b3 with its parts side by side, against
       385 s one after another alone (``signoff sim`` at c9ddba7).
   * - H2
     - On two cores a bench gets about one core, so a time-out taken from an eight-core wall time is too short.
     - benches time out on two cores
     - Time-outs from CPU, not wall time.
     - The time-out column of the CPU table.
   * - R6-2
     - Each ring inverter is 10 or 16 instances of an 8-fin unit and each buffer stage 4, so the nominal benches
       evaluate 416 ring and 96 buffer transistors that describe 32 and 24 devices.
     - ring decks take twice their CPU
     - Each inverter and buffer stage is one device of fingers; the phase bench's mismatch copy writes every finger
       as a transistor of its own.
     - The note on the ring as fingers (dco, loop and phase benches, units at 2e86722 against fingers at e012b80,
       side by side), every row of the CI run of c9ddba7, and the mismatch cases of ``tests/suite_meas.sh``, in
       which four fingers give the inverter the same sigma as four and eight units.
   * - R6-3
     - The ring fault is caught through ``lock_time``, so the model bench reruns at every corner, 1475 CPU s and
       17 minutes of wall time on the review's host; two more faults are to come.
     - faults rerun long benches
     - The ring fault stays on ``lock_time``, its rerun is counted, and the faults to come are aimed at rows whose
       benches take a few CPU minutes a corner.
     - The faults' rows of the CPU table (1401 CPU s for its three model bench runs in the CI run of c9ddba7, where it was caught at ss with 40 us and at tt with 4.02 us), and the changes to the plan (planted faults). The wire fault
       is caught by ``make wire-check`` in seconds, and the second circuit fault, ``div_stack_order``, by the div
       bench's ``div_count`` at every corner, 167 to 179 CPU s a corner in the CI run of dcfc76d (the faults' rows of the CPU table).
   * - H4
     - Moving the ring fault to a short bench would leave no circuit fault on a row of the model.
     - fault coverage
     - As R6-3.
     - As R6-3.
   * - R6-4
     - Lock reads 3.48, 3.33 and 3.41 us over seeds 1 to 64, and 3.62 us at tt on other seeds with one MIDDLE
       retry; the retry limit sits 2 cycles above the longest freeze, and COARSE spends a fixed 409 cycles.
     - lock_time margin
     - A coarse search that decides each bit but the last early, and counts the last over its whole window (H3).
     - Row ``lock_time`` in the CI run of 656a484: 2.70, 2.39 and 2.85 us at tt, ss and ff over seeds 1 to 64, with
       the seeds' spread printed (best, median, 90th percentile and bins of 100 ns), COARSE at most 266, 220 and 301
       cycles. The logic bench's population case judges every search against the whole-window search on its law
       (0 outside), case ``coarse_near_trial`` puts the target within a count of a trial code, and the Icarus cases
       ``coarse_early`` and ``coarse_full_window`` time each decision against its trial's rate. The wide population
       (78720 runs, by hand at 8d2c9bf) locked within 841 cycles (3.36 us), 15 runs after a retry.
   * - H3
     - The last bit's count also refuses a band that falls short, which an early decision could not tell from a
       reachable one at ss.
     - false cal_fail
     - As R6-4.
     - Icarus case ``coarse_last_short``: code 1 4.5% slow at ss, N = 14, the last bit counts its whole window (61),
       and the attempt locks with no failure. The logic with the last bit also deciding early, run once by hand on a
       copy, decided it after 38 cycles with a count of 36 and failed the case.
   * - H5
     - A margin shown on seeds 1 to 64 alone would rest on the seeds that read better.
     - lock_time margin
     - A second list of 256 seeds, run once and recorded.
     - Seeds 1001 to 1256 on the fits of the CI run of 656a484, run once outside CI with ``lasma_model lock --fit
       FIT --lock-seeds 1001-1256``: 2.81, 2.83 and 3.12 us at tt, ss and ff, no seed over 3.2 us (README, loop,
       lock and jitter).
   * - R6-5
     - ``make dco CORNER=ss TEMP=125`` on a fresh clone stopped in the tools' build, because make exports TEMP to
       every recipe and iverilog takes it as its temporary folder.
     - the first command fails
     - TEMP is kept from make's recipes.
     - ``tests/suite_build.sh`` (tools built into an empty folder with ``TEMP=125``, and the temperature still
       reaching the bench), and ``make dco CORNER=ss TEMP=125`` on a fresh clone of f72311e with an empty HOME
       (exit 0, dco rows met, 3.7 minutes).
   * - W1
     - With every estimated wire load doubled (make wires of 4d4e4eb), lock from reset reads 7.31 us at ff: the TDC's tap grows from 6.43
       to 8.43 ps, NORM's legs across the TDC's window grow with it to 238 cycles, and NORM's 224-cycle limit fails
       27 of 64 seeds' first attempt at N = 10.
     - blocks lock_time at 2x wires
     - NORM's limit is 384 cycles, with a 9-bit count. Nothing moves at the estimated loads, where no NORM comes
       near 224.
     - ``make wires`` of ff65bed (doc/wires.md: 3.59, 2.56 and 2.89 us at 2x), row ``lock_time`` in CI, and the model suite's case ``lock_low_gain_norm``
       (the ss fit with the DCO's gain times 0.42 locks at every N, NORM within 224 to 384 cycles).
   * - W2
     - With every estimated wire load doubled (make wires of 4d4e4eb and of ff65bed), the settling run at ff holds 3.0 GHz and every TDC sample in range,
       but lock does not rise within its 100 cycles: the gains sized on the longer tap rail the fine code at 0
       through the saturated pull-in while KI winds the integrator about 11 codes below the match.
     - settle at 2x wires
     - Not mended yet. Integrating a saturated error as 3 units locked the 2x run but made lock too late at every
       corner at the estimated loads, and was taken out (design-failure note on the settling run at 2x wires).
     - ``make wires``, pending key ``wires-settle-ff``.
   * - W3
     - At ff, 125 C and 0.665 V the phase bench's law about 3.5 GHz, placed by the ring's constants of the process
       corner, measured its code sets four coarse codes from the target and stopped.
     - phase rows not measured at a crossing
     - The law is measured once more about its own pick when that lies outside its sets.
     - ``make crossings`` (doc/crossings.md), design-failure note on the law at a crossing.
   * - W4
     - A wire-load line copied with its neighbour's net leaves a net with no estimate and another with two, and
       nothing read the netlists for it.
     - the estimate stops standing for the layout
     - ``make wire-check`` reads every block netlist: each inner net carries exactly one estimate of at least
       0.15 fF times wscale, on a net that a device uses.
     - ``tests/suite_wires.sh`` (the block netlists, eight case netlists and a missing file), and the planted fault
       ``wire_load_copied_net`` in the faults' section of signoff run.
   * - T1
     - Transistor loop runs lasted ten cycles from the match, dither off; none started off the match with the
       dither on.
     - lock unshown
     - Loop benches run with the dither on; ``make track`` runs until lock.
     - ``make track`` at ss and ff
