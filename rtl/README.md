# LASMA loop logic

The logic runs on clk_ref (250 MHz) and steers the DCO's three banks and the divider from the TDC word. This build holds the register block, a sequencer with a RESET state and TRACK, the fine-bank proportional-integral filter and the lock detector. The coarse search, the middle settle and the gain normalisation are not in it yet, so the loop starts in TRACK from preset codes written to the registers.

Every flop has an asynchronous active-low reset (rst_n), so the outputs are defined from the moment reset is asserted, whether or not clk_ref runs.

## Modules

| Module | Role |
|---|---|
| lasma_logic | top level |
| lasma_tdc_decode | decodes the TDC word by orientation (combinational) |
| lasma_regs | register block with a parallel write port and a read mux |
| lasma_sequencer | RESET and TRACK states |
| lasma_pi_filter | proportional-integral filter on the fine bank |
| lasma_lock_detect | lock flag |

## Ports of lasma_logic

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_ref | in | 1 | reference clock |
| clk_fb | in | 1 | retimed feedback clock (edge counter, reference watchdog) |
| rst_n | in | 1 | asynchronous reset, active low |
| tdc_q | in | 8 | TDC thermometer word, q0 first |
| reg_write | in | 1 | write strobe, sampled on the rising edge of clk_ref |
| reg_address | in | 5 | register address for writes and reads |
| reg_write_data | in | 16 | write data |
| reg_read_data | out | 16 | read data of reg_address (combinational) |
| coarse, middle, fine | out | 6 each | bank codes, bit 1 adds capacitance |
| div_s | out | 3 | divider select, N = 8 + div_s |
| lock | out | 1 | lock flag |
| cal_fail | out | 1 | calibration failed (low in this build) |
| ref_lost | out | 1 | reference lost (low in this build) |
| state | out | 3 | sequencer state |

The TDC bench instantiates lasma_tdc_decode with this interface:

    module lasma_tdc_decode (input logic [7:0] q, output logic in_range, output logic early,
                             output logic late, output logic signed [4:0] error);

## Timing

The TDC word holds from one fb_clk edge to the next. The logic captures it on the falling edge of clk_ref and uses it on the next rising edge, which updates the codes. In lock the word therefore has half a reference period to settle after fb_clk, and during acquisition a sample taken while the word changes has 2 ns to resolve.

A word sampled at reference edge k sets the codes at edge k+1, and those codes move the feedback edge seen at edge k+2. The gain analysis below uses exactly this latency.

## Decode

| q0 | q7 | in_range | early | late | error |
|---|---|---|---|---|---|
| 1 | 0 | 1 | 0 | 0 | 2·ones − 9 (−7 to +5, odd) |
| 0 | 0 or 1 | 0 | 1 | 0 | −9 |
| 1 | 1 | 0 | 0 | 1 | +9 |

A positive error means the feedback edge is late, so the DCO is slow. Near half a reference period the line carries the reference's falling edge and can hold a word such as q0..q3 = 0, q4..q7 = 1. Its q0 is low, so it decodes early, which is the right sign for any phase error within half a period. No word reads zero, so the loop rests on the boundary between ones = 4 and ones = 5 (flop 4's flip point). One tap is two error units.

## States

| Code | State | Action |
|---|---|---|
| 0 | RESET | banks, divider and integrator loaded from the registers every cycle, 16 cycles |
| 4 | TRACK | PI filter on the fine bank, coarse, middle and N frozen |

Codes 1 to 3 are kept for COARSE, MIDDLE and NORM. When the start state register holds a state that this build lacks, the sequencer waits in RESET. Clearing enable, setting the restart bit or writing the DIVIDER register returns the loop to RESET, which reloads everything.

## Registers

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CONTROL | read/write | 0 enable, 1 restart (write 1, reads 0), 6:4 start state, 8 dither enable | enable 1, start state 1 (COARSE), dither 1 |
| 1 | DIVIDER | read/write | 2:0 div_s, N = 8 + value; a write restarts the loop | 4 (N = 12) |
| 2 | COARSE | read/write | 5:0 coarse code loaded in RESET | 32 |
| 3 | MIDDLE | read/write | 5:0 middle code loaded in RESET | 32 |
| 4 | FINE | read/write | 5:0 fine code loaded in RESET | 32 |
| 5 | FRACTION | read/write | 11:0 integrator fraction loaded in RESET, in 1/4096 code | 0 |
| 6 | KP | read/write | 15:0 proportional gain for errors of ±3 or more, unsigned Q4.12, fine codes per error unit | 3686 (0.8999) |
| 7 | KI | read/write | 15:0 integral gain for errors of ±3 or more, fine codes per error unit per cycle | 58 (0.01416) |
| 8 | KP_SMALL | read/write | 15:0 proportional gain for errors of ±1 | 1843 (0.4500) |
| 9 | KI_SMALL | read/write | 15:0 integral gain for errors of ±1 | 29 (0.00708) |
| 10 | STATUS | read | 2:0 state, 3 lock, 4 in_range, 5 early, 6 late, 15:8 TDC word in use | |
| 11 | BANKS | read | 5:0 coarse, 13:8 middle (codes driven) | |
| 12 | FINE_CODE | read | 5:0 fine (code driven), 13:8 lock count | |
| 13 | INTEGRATOR | read | 15:0 integrator, Q6.10 | |

Writes take effect on the rising edge of clk_ref that samples reg_write. Gains act from the next cycle, codes at the next pass through RESET.

## PI filter

The integrator I holds the fine code in Q6.12 and is clamped to the bank, 0 to 63.9998, so it never winds up against a rail. With the decoded error e in TDC codes, each TRACK cycle computes

    I    = clamp(I − KI·e)
    fine = clamp(floor(I − KP·e))

A late edge (e > 0) lowers the code, because a larger code adds capacitance and lowers the frequency. RESET loads I with FINE + FRACTION/4096, so the loop starts where the presets put it.

## Gain analysis

The gains are sized on the discrete-time loop with its real delay, not on the proportional crossover. One fine code changes the DCO frequency by Δf, which moves the feedback edge by T_ref·Δf/f each reference cycle. With Δf = 300 kHz at 3.0 GHz and T_ref = 4 ns that is 0.40 ps, or G = 0.050 TDC codes of 8 ps. With the latency above, the open loop is

    L(z) = G · z⁻¹/(1 − z⁻¹) · z⁻¹ · (KP + KI/(1 − z⁻¹))

The filter corrects a fraction α = G·KP of the phase error each cycle, and the damping is ζ = α/(2·√(G·KI)). The target α = 0.09 with ζ = 1.2 gives KP = α/G and KI = α²/(4ζ²G):

| Quantity | Value |
|---|---|
| edge shift per fine code | 0.400 ps a cycle |
| G | 0.0500 TDC codes per fine code |
| KP | 1.800 (register 7373) |
| KI | 0.02813, register 115 = 0.02808 |
| α, ζ after rounding | 0.0900, 1.201 |
| −3 dB bandwidth | 4.91 MHz |
| peaking | 1.01 dB |

A gain error (the product G·KP off by a factor, as a misread TDC tap or fine step gives) moves the response as follows:

| Gain error | Bandwidth | Peaking |
|---|---|---|
| −35% | 3.22 MHz | 1.40 dB |
| −20% | 3.92 MHz | 1.20 dB |
| 0 | 4.91 MHz | 1.01 dB |
| +20% | 5.97 MHz | 0.88 dB |
| +50% | 7.75 MHz | 0.75 dB |

Both rows of the specification (3 to 8 MHz, at most 1.5 dB) hold over that span. Sizing instead at the proportional crossover (α = 2π·5 MHz/250 MHz = 0.126) closes at 7.43 MHz with 1.05 dB on the same loop, which is why α is 0.09.

The figures come from tb/pi_gains.cpp (`make pi-gains`, then `build/bin/pi_gains`). For another fine step or tap, pass them, e.g. `build/bin/pi_gains --fine-step 250e3 --tap 9`, and write the printed register values to KP and KI. `pi_gains --self-test` checks the calculation against the two known points above. The suite also checks that the reset values in lasma_regs.sv equal the tool's registers at 300 kHz and 8 ps.

## Lock detector

A TRACK cycle counts towards lock when its sample and the one before are both in range and the error is within ±1 code. Any other sample clears the count. lock rises when the count reaches 32, and falls after 8 saturated samples in a row or on leaving TRACK.

## Verification

tests/suite_rtl.sh runs the self-checking testbench (tb/lasma_logic_tb.sv) in Icarus 13, one case a run, and synthesises the logic in Yosys (`read_slang`, `synth -top lasma_logic`, `check -assert`, no latches). The closed-loop cases use the behavioural DCO, divider and retiming flop of benches/behav/ (3.0 GHz at fine 32, −300 kHz a fine code, 150 ps from the DCO edge to fb_clk, codes acting 40 ps after the clock edge) and a behavioural TDC of 8 ps taps that also carries the reference's falling edge.

| Case | What it checks | Result here |
|---|---|---|
| decode_table | all 256 words against the orientation rule, named words including the reversed-slope word | pass |
| decode_sweep | the decoded class for a stop edge at every 2 ps over a whole reference period, and at the high time ±1 to ±4 taps | pass |
| pi_response | code after late, early and saturated words (28, 35, 24, 39), latency to the rising edge after the capturing falling edge, clamps at both rails | pass |
| lock_step_late, lock_step_early | lock from a 2-code (16 ps) phase step | lock at cycle 36 and 37 |
| lock_saturated_late, lock_saturated_early | lock from ±300 ps | lock at cycle 181 and 179 |
| lock_saturated_far | lock from +1500 ps | lock at cycle 612 |
| lock_frequency_offset | lock with the fine preset 6 codes (1.8 MHz) off | lock at cycle 77 |
| reset | no X or Z on any output or register read after an asynchronous reset, with the clock stopped, running, and stopped in TRACK | pass |
| registers | reset values, write and read back, enable, restart bit, restart on a write of N, a missing start state | pass |

tb/logic_bench.sh runs every case and prints `logic.failures = N` and `logic.reset_unknowns = N` for a sign-off command bench. A case that does not finish stops it with an error. This build has no calibration, so the case where calibration cannot succeed is not among them yet.

Each closed-loop case also requires that lock never drops, that the last 20 samples lie within ±1 code, and that the mean feedback period over them is 4 ns within 0.1%. The lock cycles are from this behavioural loop (model), counted from the first TRACK cycle.
