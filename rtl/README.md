# LASMA loop logic

The logic runs on clk_ref (250 MHz) and steers the DCO's three banks and the divider from the TDC word. After reset it calibrates the DCO in three steps (a binary search over the coarse bank, a settle of the middle bank, and a normalisation of the loop gain) and then tracks the phase with a two-slope proportional-integral filter on the fine bank. A small part runs on clk_fb: the feedback edge counter used by the calibration and the reference watchdog.

Every flop has an asynchronous active-low reset (rst_n), so the outputs are defined from the moment reset is asserted, whether or not either clock runs.

## Ports of lasma_logic

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_ref | in | 1 | reference clock, 250 MHz |
| clk_fb | in | 1 | retimed feedback clock (edge counter, reference watchdog) |
| rst_n | in | 1 | asynchronous reset, active low |
| tdc_q | in | 8 | TDC thermometer word, q0 = bit 0 |
| reg_write | in | 1 | write strobe, sampled on the rising edge of clk_ref |
| reg_address | in | 5 | register address for writes and reads |
| reg_write_data | in | 16 | write data |
| reg_read_data | out | 16 | read data of reg_address (combinational) |
| coarse, middle, fine | out | 6 each | bank codes, a larger code adds capacitance (lowers f) |
| div_s | out | 3 | divider select, N = 8 + div_s |
| lock | out | 1 | lock flag |
| cal_fail | out | 1 | three calibration attempts failed |
| ref_lost | out | 1 | no reference edge in four feedback edges (clk_fb domain) |
| state | out | 3 | sequencer state, see below |

The bank codes, div_s, state and cal_fail are flop outputs on clk_ref. ref_lost is a flop on clk_fb, and lock is the clk_ref lock flag gated by ref_lost, so it falls even when clk_ref has stopped.

## States

| Code | State | Action | Cycles |
|---|---|---|---|
| 0 | RESET | banks at 32 (or the manual codes), integrator at 32.0, N loaded | 16 |
| 1 | COARSE | binary search of the coarse bank, MSB first, six decisions | 94 to 408 |
| 2 | MIDDLE | middle bank acquires frequency and phase, frozen in its central half | two tries of at most 256 |
| 3 | NORM | match of the fine bank, middle-to-fine ratios, loop gain, by timed open-loop legs | at most 384 |
| 4 | TRACK | two-slope PI filter on the fine bank, lock after 32 qualifying cycles | at most 512 until lock |

The start state in CONTROL selects where the loop goes after RESET: 1 runs the whole calibration, 2 starts MIDDLE from the coarse code in the COARSE register, 3 starts NORM from the COARSE and MIDDLE registers, and 4 starts TRACK from the manual codes and gains. Any other value keeps the loop in RESET.

In the Icarus testbench the loop locks 482 to 654 cycles (1.9 to 2.6 µs) after a restart at every corner and N, against the 1000 cycles (4 µs) of the specification's lock-time row (see Verification).

## TDC decode

The TDC word is captured on the falling edge of clk_ref and used on the next rising edge, so it has half a reference period to settle after fb_clk. A word sampled at reference edge k sets the codes at edge k+1, and those codes move the feedback edge seen at edge k+2. The gain analysis below uses exactly this latency.

Only short logic reads the word within that half period: TRACK's filter, the lock detector, the dither's correlation and NORM's leg timing. The filter works out its next integrator and fine code for each of the decode's nine error values (−9, −7 to 5, 9) from its registers over the whole period before, and the word only selects one, which gives the same codes as one adder chain after the word. MIDDLE reads the decoded word a cycle later (see MIDDLE), NORM's arithmetic runs over four cycles (see NORM), and STATUS shows the word as it stood at the last rising edge. These keep every path of the logic within its clock's period at the flow's slow corner (Timing in the stock flow, below).

| q0 | q7 | in_range | early | late | error |
|---|---|---|---|---|---|
| 1 | 0 | 1 | 0 | 0 | 2·ones − 9 (−7 to +5, odd) |
| 0 | 0 or 1 | 0 | 1 | 0 | −9 |
| 1 | 1 | 0 | 0 | 1 | +9 |

A positive error means the feedback edge is late, so the DCO is slow and the fine code must go down. No word reads zero, so the loop rests on the boundary between ones = 4 and ones = 5 (flop 4's flip point), and one tap is two error units. Near half a reference period the line carries the reference's falling edge and can hold a word such as q0..q3 = 0, q4..q7 = 1. Its q0 is low, so it decodes early, which is the right sign for any phase error within half a period.

The TDC bench instantiates lasma_tdc_decode with this interface:

    module lasma_tdc_decode (input logic [7:0] q, output logic in_range, output logic early,
                             output logic late, output logic signed [4:0] error);

## COARSE

A 4-bit Gray counter on clk_fb counts feedback edges. clk_ref reads it through two flops, converts it to binary and takes the difference of successive samples, so every reference cycle yields the number of feedback edges since the one before (normally 1).

The search sets each bit from MSB to LSB as a trial, skips 4 cycles while the synchroniser and the divider's count in flight still carry the old code, and then adds the edge counts of up to 64 cycles. Over the whole window the compare rule is:

| Count over 64 cycles | Meaning | Trial bit |
|---|---|---|
| 65 or more | feedback faster than the reference, DCO too fast | kept (more capacitance) |
| 64 | within one count (1.6%) either way | kept |
| 63 or less | DCO too slow | cleared |

A count of 64 keeps the bit, so the search ends on a code whose frequency lies between 1.6% below N·fref and one coarse step above it. With the opposite rule the landing error would be entirely on the fast side.

Each bit but the last decides early. After n counted cycles the count lies within one edge of n·r, where r is the feedback rate over the reference rate, so a count that stands two or more edges above n (kept) or below it (cleared) already has the sign that the whole window would give. A trial at r decides after more than 1/|r − 1| and at most 2/|r − 1| counted cycles, so a trial 30% off the target decides within 7, and one within about 3% of it takes the whole window. The search therefore ends on a code where the whole-window search can end, in 94 cycles at the least (five decisions of 4 + 1 cycles and the last of 4 + 64, and one for the done flag) and 408 at the most. In the model's lock runs over seeds 1 to 64 on the fits of c9ddba7 (model, schematic) the longest search took 266, 220 and 301 cycles at tt, ss and ff, against 408 before.

The last bit always counts its whole window, because its count is also judged against the short limit below. At ss the last trial can sit a coarse step (about 4.5%) from the target. Over the whole window it counts 61, but a count stopped at a difference of two would read about 42.

Every code the search ends on, except 0, was itself measured at 64 or more on the way down, or decided fast early. A last count below 56 (12.5% short) fails the attempt at once, because one coarse step and half the middle span reach at most about 10% at any corner. A feedback clock at half the reference rate, which a DCO whose band holds only half of N·fref would give, counts 32. The last count is readable in SWEEP[15:8].

## MIDDLE

The landing error after the search can be a whole coarse step (26 middle codes), which slips the phase by a reference period every 20 to 60 cycles. MIDDLE therefore does not average the TDC's sign. It kicks the middle code against the sign, and averages the code over whole periods of the phase's movement around the lock point:

1. The code is the middle level plus 32 codes when the word reads early, and minus 32 when it reads late. A kick larger than the landing error traps the phase around the lock point.
2. Between two crossings of the lock point in the same direction the phase has come back, so the mean code over them is the code at which the DCO runs at N·fref. The level is set to that mean (from the count of late and early cycles over at least 12 cycles), and the kick drops to 8 codes for a second average.
3. The kick drops to 2 codes until the phase is in range, and the code is then held for up to 8 samples. The drift (change of the error between samples 0 and 8, 0 and 4, or 0 and 2, whichever stayed in range) corrects the level by one middle code per error unit a cycle. The next hold starts on the side of the window that the last drift leaves room on.

A crossing counts only when the phase passes the TDC's window (an in-range sample on either side) or the edge counter slips within three cycles, because the lock point lies 40 ps from the reference edge itself. The sign also flips at half a period, where the word carries the reference's falling edge, but no slip comes with that flip.

MIDDLE freezes when 8 held samples move by at most 2 error units, or by 4 when the hold before, on the neighbouring middle code, moved the other way, or when 4 samples do not move at all, with the middle code in its central half (16 to 47) and exactly one feedback edge in every held cycle. Each sample reads to a unit either side, so a move of 2 over 8 samples is at most half a unit a cycle, a quarter of the fine span at ff and N = 10, where a middle code moves the phase least (0.63 units a cycle). A move of 4 whose drift has changed sign since the neighbouring code's hold marks one of the two nearest codes; a move of 4 without that steps a whole middle code and holds again. The last condition keeps MIDDLE from freezing on a feedback clock at half the rate, where each TDC word stands for two reference cycles and can read in range every cycle. The logic bench's runs leave at most 11.7 fine codes of drift at a freeze (design-failure note "MIDDLE's freeze rule without margin at ff, N = 10"). Whenever the rounded level leaves the central half, MIDDLE carries into the coarse bank: the coarse code moves by one and the level by 26 middle codes in the other direction. The capacitance law of the banks gives 25.2 to 26.3 middle codes a coarse step over the bands and corners, and the settle absorbs the difference. A hold's step that rounds back onto the held code moves a whole middle code instead when the hold before rounded back onto the same code, since with the lock point about half a code away the same hold would otherwise repeat until the limit (design-failure note "MIDDLE repeats a hold half a code from the lock point"). The rule is tied to the code that repeated, so a rounding back on another code counts as its first.

A try that has not frozen within 256 cycles, or that carries beyond coarse 0 or 63, is given up, and MIDDLE tries once more within the same attempt, with no new search. Its fail flag stays low and EVENTS counts the retry. The second try runs from the coarse code that the first one held, or from its neighbour when the level lies on one side of the bank:

| Level at the retry | Coarse code of the second try | Its starting level |
|---|---|---|
| 21 or below | held − 1 | level + 26 |
| 22 to 41 | held | level |
| 42 or above | held + 1 | level − 26 |

The neighbour puts the lock point back in the central half with another fraction of a middle code, because a coarse step is not a whole number of middle codes (design-failure note "A MIDDLE that cannot freeze restarts the whole calibration"). The second try keeps the level, since it already lies near the lock point, and starts with the 8-code kick, which widens to 32 codes as in the first try if it does not trap the phase. Only a failed second try fails the attempt. The try's limit was set above the tries that froze on the fits of that time: 239 cycles at most in the logic bench's population case and 240 in the model's lock runs (ff, seeds 1 to 64). On the fits of the CI run of 07ab60b, whose TDC flips come with the TDC's own drivers, the longest try that froze took 254 cycles in the population case and 248 in the model's lock runs (tt), so the limit now sits only a few cycles above them. A try that needs longer is retried, which costs time but no new search. A wider population (78720 runs, below) also froze tries of 241 to 316 cycles before the retry existed, 24 of them; with the 256-cycle limit 15 runs retry there and every run locks within 959 cycles (design-failure note "A slow MIDDLE try retried from scratch").

The settled codes are readable in SETTLED, and the freeze's drift in DRIFT.

MIDDLE reads the decoded word, and the edge count that came with it, through one more register on the rising edge. Its arithmetic (the division of the crossing's sum, the level, the carry into coarse and the placing of the kicked code on both banks) needs most of a reference period at the flow's slow corner, against the half period that the word leaves. Its kick therefore acts a cycle later, and a hold waits four cycles instead of three before its first sample, so each hold's samples see the held code as before. The division is taken a cycle ahead: a window is averaged only when it was open in the cycle before, where the sum moved by one towards that cycle's side, so both sums are divided then and the side picks one. The carry and the placing are worked out in parallel rather than one after the other, with the same codes. The extra cycle lengthens MIDDLE: in the Icarus lock cases MIDDLE took 74 to 183 cycles against 57 to 97 before (Icarus, the lock cases of tests/suite_rtl.sh at 7b9872e and at 92be46e), and in the logic bench's population case 9 of 5040 runs retried a try against none, and the longest try that froze took 249 cycles against 224 (model around the RTL, `signoff sim` of the logic bench at 7b9872e and 92be46e; design-failure note on the logic's timing at the slow corner).

## NORM

NORM runs the fine and middle banks open loop and times the phase as it crosses the TDC's window, so every figure it hands to TRACK comes from the phase's own speed. At each code the phase moves by G·(c − m) error units a cycle, where m is the fine code at which the DCO runs at N·fref (the match) and G the fine gain in error units a cycle per fine code. A late leg runs at a code above the match and an early leg at a code below it. Over a late leg and an early leg across the same stretch of the window the phase comes back to where it started, so the fine code averaged over the cycles of both legs is the match, whatever the gain.

| Leg | Codes (coarse, middle, fine) | Timed across | Gives |
|---|---|---|---|
| to early | frozen, frozen, 0 | runs until the word reads early | |
| coarse late, coarse early | frozen, frozen, 63 then 0 | flop 1 to flop 6 (10 units), each way | a first match m0 |
| middle late | frozen, frozen + 1, m0 | flop 1 to flop 6 | t_up |
| middle early | frozen, frozen − 1, m0 | flop 6 to flop 1, then on until early | t_down |
| fine late, fine early | frozen, frozen, m1 ± 16 | the whole window (14 units), each way | t_high, t_low, the match m |
| home | frozen, frozen, m + 16 | until the word reads −1 or more | |

Each leg is timed from the first sample past one end of its stretch to the first sample past the other. With fine codes h and l and times t_h and t_l the match and the gain follow as

    m = l + (h − l)·t_h/(t_h + t_l) − κ·(h − m)·(m − l)/2
    K = (h − l)·t_h·t_l/(t_h + t_l) = 14/G  (codes times cycles)

The second term of m takes out the fine bank's bow. The bridge's series law shrinks the fine step towards code 63 by κ = 2/(250 + code) a code, the same at every corner because cscale scales every capacitor alike, so the slower leg is the upper one and the plain average reads 0.9 codes high for legs 16 codes either side (3.5 for the whole bank). The logic uses κ/2 = 1/282.

The coarse legs only aim the others. When m0 lies outside 20 to 43, the middle code steps one code towards it before the middle legs, and the other legs aim 18 codes (about a middle step) the other way, so the fine legs measure the match at the middle code that TRACK starts from. The middle legs at m0 move the phase by one middle step's worth plus and minus m0 − m, so the imbalance of their times aims the fine legs again, at m1 = m0 − 18·(t_down − t_up)/(t_down + t_up), because a fine leg close to the match would be slow. A difference between the middle steps above and below the frozen code (up to a fifth at the bank's major carry) leaves a few codes of error there, well inside the fine legs' 16. The ratios follow from K as

    RATIO_UP   = (10/14)·K/t_up   − (m0 − m)
    RATIO_DOWN = (10/14)·K/t_down + (m0 − m)

in fine codes per middle step above and below the frozen code, clamped to 8 to 40. The fine legs come last, closest to TRACK, because the ring's own frequency wander is the largest error of the match. The home leg turns the phase a tap early, since the codes act two samples after the one that reads the crossing, and the match code holds the phase until the two divisions of the ratios finish. TRACK then starts with the integrator at m and the phase at the lock point.

The share of the legs' times, the mean and the gain, and the match less the bow need about twice a reference period at the flow's slow corner, so they run over four cycles with a register between steps: the legs' sums, their shares, the mean and the gain, then the match. Every step that reads them waits until four cycles after the last leg's time or code was written. AIM waits with the coarse early leg's fine code 0, TURN with the middle early leg's codes, and the home leg runs at the fine late leg's code, 16 above the aim, until the match is ready and then at 16 above the match. Each wait lets the phase run on in the direction it was going, so NORM takes 15 to 25 cycles more than before in the Icarus lock cases (Icarus, the lock cases of tests/suite_rtl.sh at 7b9872e and at 92be46e).

| Gain | Formula | Register | Range |
|---|---|---|---|
| KP | α/G = 0.09·K/14 | 1685·K/1024, K in sixteenths | K clamped to 67 to 706, so 0.43 to 4.54 |
| KI | α²/(4ζ²G) = KP/64 | KP >> 6 | 0.0068 to 0.071 |
| KP_SMALL, KI_SMALL at TRACK entry | KP/2, KI/2 | | |

NORM fails the attempt when its legs do not finish within 384 cycles. The legs' times grow with the TDC's tap and fall with the fine gain, so the limit stands well above the longest NORM of the model's lock runs over seeds 1 to 64: 199 cycles at ff on the corner fits, 238 with every estimated wire load doubled (the tap 31% longer), and 309 on the ss fit with the DCO's gain times 0.42 (model, schematic fits). With OVERRIDE bit 0 set, TRACK takes KP and KI from registers 6 and 7 instead, and with bit 1 set, KP_SMALL and KI_SMALL from registers 8 and 9.

## TRACK

The integrator I holds the fine code in Q6.12 and is clamped to the bank, 0 to 63.9998, so it never winds up against a rail. With the decoded error e, each TRACK cycle computes

    I    = clamp(I − KI·e)
    fine = clamp(floor(I − KP·e) + D·(b(k) − b(k−1)))

with KP and KI for |e| ≥ 3 (and the saturated ±9) and KP_SMALL and KI_SMALL for |e| = 1. A late edge (e > 0) lowers the code, because a larger code adds capacitance and lowers the frequency.

b(k) is the bit of a 16-bit LFSR (x¹⁶ + x¹⁴ + x¹³ + x¹¹ + 1), so the fine code takes the difference of successive bits and the phase itself moves by D codes' worth of drift, D·G error units, and returns. D is 2.5·KP rounded (1 to 6 codes), so the phase moves by about 0.22 error units, 0.7 to 1.3 ps over the corners, and its rms (half that) stays under the lowest jitter expected. The dither runs while CONTROL bit 8 is set.

Over blocks of 4096 cycles the logic sums sign(e(k))·(2b(k−2) − 1) over every sample. Near the boundary the TDC is a sign detector whose gain g is set by the jitter, so the sum is C = 4096·g·0.93·D·G/2, and the small-signal gains follow without G. The factor 0.93 is the share of a code's step that reaches the next feedback edge: the count behind that edge began about 280 ps (the feedback path and the codes' own delay) before the codes changed, and the rest reaches the edge after it.

| Gain | Formula | Register | Range |
|---|---|---|---|
| KP_SMALL | 0.93·α·4096·D·n/(2·S) for the sum S of n blocks | 702127·D·n/S | 0.05 to 4.0 (205 to 16384) |
| KI_SMALL | KP_SMALL/64 | KP_SMALL >> 6 | |

The sums of the first eight blocks are added (n = 1 to 8), and from then on each block replaces an eighth of S, so the gain uses every sample taken so far before it starts to forget. A new gain is taken after every block. At 2.5 ps of jitter one block's sum stands about five times above its own noise, √4096 = 64, so four blocks leave the gain within about 10% (one standard deviation). CORRELATION reads the last block's sum, and the gains in use are readable in KP_USE to KI_SMALL_USE.

When the integrator's code leaves its central half (16 to 47), the middle bank steps one code towards it and the integrator moves by RATIO_UP (code above 47) or RATIO_DOWN (below 16), in the same cycle. At a middle rail the step borrows a coarse step: middle 63 + 1 becomes coarse + 1 with middle 38, and middle 0 − 1 becomes coarse − 1 with middle 25. RECENTRES counts the steps.

A TRACK cycle counts towards lock when its sample and the one before are both in range, the error is ±1 and the edge counter saw exactly one feedback edge in the cycle. Any other cycle clears the count. lock rises when the count reaches 32. After lock, 8 saturated samples in a row, or 8 cycles with the integrator at a rail (0 or above 63.94) that re-centring could not cure, clear lock and restart the loop through RESET.

## Restarts and cal_fail

Every restart passes through RESET and its 16 cycles: a loss of lock, the restart bit, a write of DIVIDER, a rising enable, and the return of a lost reference. An attempt fails when the search's last count is short, MIDDLE's second try or NORM cannot finish, or TRACK does not lock within 512 cycles. A failed first try of MIDDLE is not a failure of the attempt (see MIDDLE). The loop then restarts from RESET and EVENTS counts the failure. After three failures in a row cal_fail rises and the loop waits in RESET until the restart bit, a write of DIVIDER or a rising enable clears it. Lock clears the count of failures.

An attempt takes at most 16 + 408 + 2·256 + 384 + 512 = 1832 cycles, since a search never takes more than six whole windows, so cal_fail rises at most 5496 cycles (22.0 µs) after a restart. These bounds hold whatever the law, and the testbench cases check against them. An attempt whose first MIDDLE try fails enters NORM at most 16 + 408 + 256 + 256 = 936 cycles after its start. When the DCO cannot reach N·fref the search ends at a coarse rail. A band far too slow fails at the end of the search, where the far trials decide within a few cycles each (125 cycles an attempt in the calibration_fails case, at most 16 + 408). Otherwise both of MIDDLE's tries carry past the rail or cannot freeze, so each attempt takes at most about 936 cycles.

## Reference watchdog

clk_ref runs a 4-bit Gray count, which clk_fb samples through two flops. ref_lost rises on the fourth feedback edge that sees no change, that is the sixth feedback edge after the last reference edge. A 4-bit count cannot alias while clk_fb runs above a sixteenth of the reference rate, and fewer than two feedback edges fit in a reference period at the fastest code the search visits, so ref_lost never rises while the reference runs. ref_lost stays high until the reference domain has seen it through two flops and entered RESET, which it holds while the synchronised flag is high, so the loop always restarts through RESET when the reference returns. At power-up without a reference, reset defines every output and ref_lost rises once the DCO runs.

## Registers

Writes take effect on the rising edge of clk_ref that samples reg_write. Gains are unsigned Q4.12 in fine codes per error unit (per cycle for KI). Registers 6 to 9 act from a manual start (start state 4), or from NORM when OVERRIDE selects them. Manual codes act at the next pass through RESET.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CONTROL | read/write | 0 enable, 1 restart (write 1, reads 0), 6:4 start state, 8 dither enable | 0x0111: enable, start state 1 (COARSE), dither on |
| 1 | DIVIDER | read/write | 2:0 div_s, N = 8 + value; a write restarts the loop | 4 (N = 12) |
| 2 | COARSE | read/write | 5:0 manual coarse code | 32 |
| 3 | MIDDLE | read/write | 5:0 manual middle code | 32 |
| 4 | FINE | read/write | 5:0 manual fine code | 32 |
| 5 | FRACTION | read/write | 11:0 integrator fraction of a manual start, 1/4096 code | 0 |
| 6 | KP | read/write | 15:0 large-error proportional gain (\|e\| ≥ 3) | 3686 (0.8999) |
| 7 | KI | read/write | 15:0 large-error integral gain | 58 (0.01416) |
| 8 | KP_SMALL | read/write | 15:0 small-signal proportional gain (\|e\| = 1) | 1843 (0.4500) |
| 9 | KI_SMALL | read/write | 15:0 small-signal integral gain | 29 (0.00708) |
| 10 | STATUS | read | 2:0 state, 3 lock, 4 in_range, 5 early, 6 late, 7 cal_fail, 15:8 TDC word; bits 4 to 6 and 15:8 as at the last rising edge of clk_ref | |
| 11 | EVENTS | read, write 1 to bit 1 to clear | 0 ref_lost, 1 lock lost since cleared, 2 cal_fail, 4:3 failed attempts, 5 small gain refined, 7:6 MIDDLE retries since the last restart bit, write of DIVIDER or clear (saturating at 3), 15:8 losses of lock (saturating) | 0 |
| 12 | BANKS | read | 5:0 coarse, 13:8 middle (codes driven) | |
| 13 | FINE_CODE | read | 5:0 fine (code driven), 13:8 lock count | |
| 14 | INTEGRATOR | read | 15:0 fine integrator, Q6.10 | |
| 15 | OVERRIDE | read/write | 0 large gains from KP and KI, 1 small gains from KP_SMALL and KI_SMALL (no refinement) | 0 |
| 16 | KP_USE | read | large-error KP in use | |
| 17 | KI_USE | read | large-error KI in use | |
| 18 | KP_SMALL_USE | read | small-signal KP in use (refined) | |
| 19 | KI_SMALL_USE | read | small-signal KI in use (refined) | |
| 20 | RATIO_UP | read | 13:0 fine codes per middle step above the frozen code, Q6.8 | 4096 (16.0) |
| 21 | RATIO_DOWN | read | 13:0 fine codes per middle step below it, Q6.8 | 4096 |
| 22 | SWEEP | read | 5:0 cycles of the two fine legs, t_high + t_low (clamped to 6 to 63), 15:8 last coarse search count | |
| 23 | CORRELATION | read | 15:0 the last dither block's correlation sum, signed | |
| 24 | SETTLED | read | 5:0 coarse, 13:8 middle, as MIDDLE froze them | |
| 25 | DRIFT | read | 4:0 change of the error over the freeze's hold (signed), 9:8 hold length (3 for 8 samples, 2 for 4) | |
| 26 | LOCK_TIME | read | cycles from the end of RESET to lock (saturating) | |
| 27 | RECENTRES | read | 7:0 re-centring steps in TRACK since RESET | |

Other addresses read 0.

## Gain analysis

The large-error gains are sized on the discrete-time loop with its real delay, not on the proportional crossover. One fine code changes the DCO frequency by Δf, which moves the feedback edge by T_ref·Δf/f each reference cycle. With Δf = 300 kHz at 3.0 GHz, T_ref = 4 ns and 8 ps taps (4 ps error units) that is 0.40 ps, or G = 0.100 error units per fine code. With the latency above, the open loop is

    L(z) = G · z⁻¹/(1 − z⁻¹) · z⁻¹ · (KP + KI/(1 − z⁻¹))

The filter corrects a fraction α = G·KP of the phase error each cycle, and the damping is ζ = α/(2·√(G·KI)). The target α = 0.09 with ζ = 1.2 gives KP = α/G and KI = α²/(4ζ²G) = KP/64:

| Quantity | Value |
|---|---|
| edge shift per fine code | 0.400 ps a cycle |
| G | 0.100 error units per fine code |
| KP | 0.900 (register 3686) |
| KI | 0.01406, register 58 = 0.01416 |
| α, ζ after rounding | 0.0900, 1.196 |
| −3 dB bandwidth | 4.91 MHz |
| peaking | 1.02 dB |

A gain error (the product G·KP off by a factor, as a misread tap or fine step gives) moves the response as follows:

| Gain error | Bandwidth | Peaking |
|---|---|---|
| −35% | 3.23 MHz | 1.41 dB |
| −20% | 3.92 MHz | 1.21 dB |
| 0 | 4.91 MHz | 1.02 dB |
| +20% | 5.98 MHz | 0.89 dB |
| +50% | 7.75 MHz | 0.75 dB |

Both rows of the specification (3 to 8 MHz, at most 1.5 dB) hold over that span. Sizing instead at the proportional crossover (α = 2π·5 MHz/250 MHz = 0.126) closes at 7.43 MHz with 1.05 dB on the same loop, which is why α is 0.09. Near the boundary the same α is kept for the small-signal slope, whose gain the dither refinement measures.

The figures come from tb/pi_gains.cpp (`make pi-gains`, then `build/bin/pi_gains`). For another fine step or tap, pass them, e.g. `build/bin/pi_gains --fine-step 212e3 --tap 8.34`. The tool also prints the fine legs' K and the KP the logic derives from it, and with `--jitter PS` the sign detector's gain 2φ(0)·(tap/2)/σ and the small-signal gains the refinement should find. Without it, the small-signal registers take half the large gains (`--small-ratio 2`). `pi_gains --self-test` checks the calculation against known points. The suite also checks that the reset values of registers 6 to 9 equal the tool's at 300 kHz and 8 ps.

## Verification

tests/suite_rtl.sh runs the self-checking testbench (tb/lasma_logic_tb.sv) in Icarus 13, one case a run, and synthesises the logic in Yosys (`read_slang`, `synth -top lasma_logic`, `check -assert`, no latches; `make rtl-synth` does the same). tb/logic_bench.sh runs every case, and beside them the Verilated logic around the loop model on the model bench's corner fits (build/bin/lasma_logic_bench, one case a run), and prints the failures of both and the reset case's unknowns for a sign-off command bench. Both run their cases side by side through tb/run_cases.sh, as many at once as the machine has cores; each case is seeded by its own index, so the counts do not depend on the order in which cases end. A case that does not finish stops it with an error. The testbench bounds each case by its own cycle counts.

The closed-loop cases use the behavioural DCO, divider and retiming flop of benches/behav/ and a behavioural TDC that also carries the reference's falling edge. The DCO follows the banks' capacitance law, period = k·(d + C(codes)), with k and d set from the DCO bench's band ends at each corner (schematic) and the ring capacitance from the bank values of spice/lasma_dco_banks.inc:

| Corner | Band, all codes | cscale | Tap | Coarse step near 3.5 GHz | Middle span near 3.5 GHz | Fine step near 3.5 GHz |
|---|---|---|---|---|---|---|
| tt | 1.369 to 5.556 GHz | 1.00 | 8.34 ps | 2.9% | 7.0% | 204 kHz |
| ss | 0.915 to 4.077 GHz | 1.15 | 11.2 ps | 4.3% | 10.7% | 303 kHz |
| ff | 2.100 to 7.488 GHz | 0.85 | 6.46 ps | 1.8% | 4.3% | 124 kHz |

The middle and fine spans of the law match the dco bench's within 0.4 points of frequency. The feedback edge carries 1 ps rms of Gaussian jitter (seeded), 150 ps after the DCO edge, and the codes act 40 ps after the clock edge.

| Case | What it checks |
|---|---|
| decode_table | all 256 words against the orientation rule and the odd error, named words including the reversed-slope word |
| decode_sweep | the decoded class and error for a stop edge at every 2 ps over a whole reference period, and at the high time ±1 to ±4 taps |
| pi_response | codes after words of both slopes and both saturations from a manual start, latency, a re-centring below 16, clamps at both rails with the banks at their rails |
| lock_step_late, lock_step_early, lock_saturated_late, lock_saturated_early, lock_saturated_far, lock_frequency_offset | lock from a manual start with a phase step of 16, 300 and 1500 ps, or the fine preset 6 codes off (linear DCO law at 3.0 GHz) |
| reset | no X or Z on any output or register read after reset, with only the feedback clock running (ref_lost must rise), with both clocks, between edges and with clk_ref stopped |
| registers | reset values, write and read back, enable, restart bit, restart on a write of N, gains taken by a manual start, a start state that names no step |
| lock_tt_n10 .. lock_ff_n14 | calibration from a write of N to lock at every corner and N = 10 to 14: lock within 1000 cycles, cal_fail low, middle frozen in 16 to 47, lock held for 300 cycles, the last 20 samples within ±1, mean feedback period 4 ns within 0.1% |
| coarse_early | tt, N = 12: the first trial (code 32, 28% slow) decides within 16 counted cycles and the search takes less than six whole windows; in every coarse case each decision is timed and judged by its trial's rate r: a bit but the last after more than 1/|r − 1| and at most 2/|r − 1| counted cycles (or the whole window), the last bit over the whole window, kept when r ≥ 1 + 1/64 and cleared when r ≤ 1 − 1/64 |
| coarse_full_window | tt, N = 12, the law scaled so that code 32 runs 0.4% fast: the first bit counts its whole window and is kept |
| coarse_last_short | ss, N = 14, the law scaled so that code 1 runs 4.5% slow and code 0 0.3% slow: the search ends on 0 with the last bit over its whole window, the last count reads 60 to 62, and the attempt goes on to lock within 1000 cycles with no failure |
| calibration_fails | with the band halved and N = 14: cal_fail within 5496 cycles, lock never high, RESET afterwards, EVENTS shows three failures, the restart bit clears cal_fail |
| middle_retry | the TDC word forced early and out of range through MIDDLE's first try at tt, N = 12: the retry within 258 cycles of MIDDLE's start, from the held coarse code; with the word released, the second try goes on to NORM and lock comes within one attempt (1832 cycles) with no pass through RESET, EVENTS shows one retry and no failure, lock is held for 300 cycles |
| middle_fails | the same word held for good: the second try ends MIDDLE in RESET within 514 cycles of its start, cal_fail within 5496 cycles, lock never high, EVENTS shows three failures and three retries |
| middle_hold_again | a settle block of its own, driven word by word: two holds on middle code 32 that each round back leave the level at 31.5 and then 31.0; after a move to code 30, one rounding back there leaves 29.5 |
| middle_retry_code | the same settle block, from coarse 30, with its level walked to 20, left near 32 or walked to 44 and the words then out of range: the retry at the try's limit runs from coarse 29 at level 46, from 30 at the level it reads (31 in the run below, where the word before the run starts one more hold), and from 31 at 18, with the 8-code kick; the second try fails at its own limit with no further retry |
| reference_lost | reference stopped in lock: ref_lost after the sixth feedback edge, lock low; the loop passes through RESET and relocks when the reference returns |
| lock_lost | 8 saturated words in lock: lock falls after 8 to 11, EVENTS notes it, the loop relocks |
| change_n | a write of N = 10 while locked at N = 12 passes through RESET and relocks |
| drift | the DCO slows by 0.6% over 16000 cycles in lock: at least three re-centrings, lock never low |
| refine | five dither blocks in lock at tt: the refined KP_SMALL between 0.15 and 0.60 of KP, KI_SMALL = KP_SMALL/64 |

Results of the suite's cases (Icarus, behavioural loop, model), cycles from the write of N to lock, at 92be46e, with MIDDLE reading the word a cycle later and NORM's arithmetic over four cycles (the figures before, at 7b9872e, in brackets):

| N | tt | ss | ff |
|---|---|---|---|
| 10 | 569 (557) | 482 (462) | 654 (578) |
| 11 | 520 (484) | 518 (473) | 570 (528) |
| 12 | 539 (500) | 485 (429) | 591 (543) |
| 13 | 610 (481) | 485 (443) | 566 (535) |
| 14 | 525 (482) | 508 (424) | 513 (498) |

The paragraphs below that name 8d2c9bf, c9ddba7 or 07ab60b give the logic before that change; they were not run again, except the logic bench's own run at 92be46e: 0 failures, and in the population case 9 retries, a worst lock of 840 cycles and a longest MIDDLE try of 249 cycles, against 0, 718 and 224 in the first column of the table below (model around the RTL, `signoff sim signoff/lasma.toml logic` on the committed fits). The wide population was not run at 92be46e.

The same cases run by hand with the DCO's first edge at 16 phases 250 ps apart (`+phase=PS`, 240 runs at each jitter) locked in 452 to 595 cycles at tt, 401 to 495 at ss and 476 to 639 at ff with 1 ps of jitter, and every run passed every check. With 2.5 ps (`+jitter=2.5`) every run locked within 707 cycles, and 16 of the 80 runs at ff and 1 at tt read one sample of ±3 among the last 20, since 2.5 ps of jitter on 6.46 ps taps puts a few percent of the samples beyond a tap (20 of 80 at ff with the search of six whole windows). The other cases gave: cal_fail after 375 cycles (three attempts that each end at the search, 1276 with six whole windows), a retry 257 cycles into MIDDLE and lock at cycle 760 (middle_retry), cal_fail after 2348 cycles with the second try ending 513 cycles into MIDDLE (middle_fails), relock 513 cycles after the reference returned (662 before), lock lost 9 cycles after the first saturated word and back 436 cycles after the loss, six re-centrings over the drift with no error beyond ±1 unit, and a refined KP_SMALL of 0.36 of KP against 0.30 for a sign detector under the jitter alone (1 ps on 8.34 ps taps). These figures are from a run of `bash tb/logic_bench.sh` at 8d2c9bf (0 failures).

On the model bench's fits (tests/cases/model, schematic, from the CI run of c9ddba7), the Verilated logic around the loop model (build/bin/lasma_logic_bench) passed all 286 of its checks in a run of `bash tb/logic_bench.sh` at 8d2c9bf, with the search that decides early. Lock from reset came within 597 cycles at tt, 521 at ss and 613 at ff (N = 10 to 14, eight starting phases each), and on each fit with the DCO gain scaled by 0.997 to 1.003 every run locked at its first attempt within 672 cycles (N = 10 to 14, 16 starting phases, case law_offsets). With MIDDLE frozen at the largest drift its rule allows, TRACK started within 2.38 and 2.07 fine codes of its settled code at tt, 1.73 and 1.89 at ss, and 2.41 and 2.05 at ff (N = 10 and 14), the largest drift at a freeze being 11.3 fine codes. The case coarse_near_trial shifts each fit's law so that code 32 (the first trial), 30 (bit 1's) or 31 (the last bit's) runs 0.4 of a count fast or slow of N·fref, where no count can decide early; every search ended where the whole-window search can, and every run locked at its first attempt within 749 cycles. The refined KP_SMALL figures were not read again at this commit.

The case population runs each fit with the DCO gain scaled from 0.99 to 1.01 (21 scales), the law shifted by 0, 1/4, 1/2 and 3/4 of a coarse code, N = 10 to 14 and four starting phases, 5040 runs with fixed seeds, each until lock or cal_fail. It prints its figures and lists every run above 1000 cycles (4 µs) as a MISS line with its fit, scale, offset, N and phase, without failing a check, since no population of laws need lock within the limit everywhere. Its only checks are that every run was made, that every run locked before cal_fail and that every search ended where the whole-window search can. `lasma_logic_bench --case population --wide` runs a larger population by hand (41 scales, eight offsets, eight phases and two sets of seeds, 78720 runs, about 3 CPU minutes), which the bench does not run.

With the search that decides early, at 8d2c9bf on the fits of c9ddba7 (model, schematic fits), the case printed the first column below and `lasma_logic_bench --case population --wide` the second. The case also judges every run's search against the whole-window search on the same law: a trial a count or more from the target has one outcome there, and one nearer can go either way, so population_search_outside counts the runs whose search ended where no whole-window search could (a check that fails above 0), population_search_ambiguous the runs where the whole-window search had two or more outcomes, and the two error figures give the largest landing error of the searches made and of every whole-window outcome, in percent of N·fref with middle and fine at 32. On the same fits the search of six whole windows gave a worst lock of 858 cycles and a longest MIDDLE try of 239 in the population case.

| Figure | Population case (5040 runs) | Wide population (78720 runs) |
|---|---|---|
| population_retries | 0 | 15 |
| population_restarts | 0 | 0 |
| population_worst_lock_cycles | 718 | 841 |
| population_misses | 0 | 0 |
| population_middle_longest_cycles | 224 | 256 |
| population_search_outside | 0 | 0 |
| population_search_ambiguous | 3416 | 53168 |
| population_search_error_worst_pct | 3.674 | 4.268 |
| population_full_window_error_worst_pct | 4.725 | 4.777 |
| population_coarse_longest_cycles | 315 | 317 |

The figures of the search of six whole windows on earlier fits, from runs with the logic of the commit that added MIDDLE's retry and of the commit before it, which has no retry count, were:

| Figure | Population case (5040 runs) | Wide population (78720 runs) | Wide population, logic before the retry | Population case, fits of 07ab60b | Wide population, fits of 07ab60b |
|---|---|---|---|---|---|
| population_retries | 0 | 15 | | 0 | 11 |
| population_restarts | 0 | 0 | 1 | 0 | 0 |
| population_worst_lock_cycles | 877 | 959 | 1388 | 862 | 988 |
| population_misses | 0 | 0 | 1 | 0 | 0 |
| population_middle_longest_cycles | 239 | 256 | 316 | 254 | 257 |

The last two columns come from `bash tb/logic_bench.sh` and `lasma_logic_bench --case population --wide` on the fits that the model bench wrote in the CI run of 07ab60b, committed after that run; the logic bench gave 0 failures on them.

## Timing in the stock flow

flow/run_flow.sh runs the kit's stock OpenROAD flow on lasma_logic (flow/config.mk, platform asap7): synthesis at the slow corner, repair at the slow and fast corners together, the timing repair after the tree with the SDC read again so that every port budget counts from the mean clock arrival (flow/post_cts.tcl), and routing at 30% utilisation. flow/lasma_logic.sdc sets clk_ref at 4 ns and clk_fb at 2 ns, below the 2208 ps of the fastest code that the coarse search visits at N = 10 (4.53 GHz at ff, div bench, schematic), declares the two clocks asynchronous, since only Gray counts and two-flop synchronisers cross, and derates every cell and net by 5%. benches/flow.sh times the routed layout with its parasitics at the slow, fast and typical corners, each in an OpenSTA session with that corner's Liberty alone, and prints the route's violations, the worst setup and hold slacks at the slow and fast corners, and the typical corner's power at 250 MHz on both clocks, with OpenSTA's default input activity. The flow bench's own figures are in the README's results; the attempts that brought MIDDLE, NORM and the filter within a period are in the design-failure note on the logic's timing at the slow corner. `make flow` runs the bench in build/flow, and `make logic-layout` draws doc/logic_layout.png from its final GDS with the klayout module.
