# LASMA datasheet

LASMA is an all-digital clock multiplier for the clock and strobe timing of a DRAM interface PHY on ASAP7. It takes
a 250 MHz reference and delivers N times its frequency, for N from 10 to 14, on two outputs 90 degrees apart. The
DCO is a four-stage pseudo-differential inverter ring with a 6-bit coarse bank on its nodes and 6-bit middle and
fine banks behind series bridging capacitors, so that the fine step is shrunk twice.

Every figure here is from the schematic: hand-written SPICE on the kit's BSIM-CMG models, with ideal bank
capacitors, estimated wire loads of 0.15 fF a net and no extraction. Each names the bench that printed it in the
landing's CI run (`signoff run signoff/lasma.toml`), which gave the same figures as each bench run alone with
`signoff sim signoff/lasma.toml BENCH --corner X`.

## Operating conditions

| Corner | Process | vdd, vdda | Temperature | Capacitor scale |
|---|---|---|---|---|
| tt | typical | 0.700 V | 25 C | 1.00 |
| ss | slow | 0.665 V | 125 C | 1.15 |
| ff | fast | 0.735 V | -40 C | 0.85 |

Each supply is fed through 1 ohm and 0.1 nH, with 20 pF of decoupling on vdda and 10 pF on vdd inside lasma_top.
The reference arrives as a 0.7 V pulse with 100 ps edges through 100 ohm. clk0 and clk90 each drive 20 fF.

## Ports of lasma_top

| Port | Direction | Description |
|---|---|---|
| ref_in | in | 250 MHz reference |
| clk0, clk90 | out | 0 and 90 degree outputs into the clock and strobe trees |
| ref_clk | out | squared reference, the logic's clock and the TDC's start |
| fb_clk | out | retimed feedback, the TDC's stop |
| q0 to q7 | out | TDC thermometer word, q0 first |
| c0 to c5, m0 to m5, f0 to f5 | in | coarse, middle and fine codes; a larger code adds capacitance and lowers the frequency |
| s0, s1, s2 | in | divide ratio, N = 8 + 4 s2 + 2 s1 + s0 |
| vdda | supply | ring and phase buffers |
| vdd | supply | receiver, TDC, divider, retiming flop and logic |
| vss | supply | ground |

## DCO (dco bench)

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| lowest frequency, codes 63 63 63 | at most 2.3 GHz | 1.369 GHz | 0.915 GHz | 2.100 GHz |
| highest frequency, codes 0 0 0 | at least 3.7 GHz | 5.556 GHz | 4.077 GHz | 7.488 GHz |
| smallest coarse overflow overlap | at least 0 | 25.8 MHz | 17.3 MHz | 36.0 MHz |
| smallest middle overflow overlap near 3.5 GHz | at least 0 | 6.4 MHz | 9.7 MHz | 3.6 MHz |
| average fine step near 3.5 GHz | at most 500 kHz | 212 kHz | 289 kHz | 131 kHz |

The fine step is the fine bank's span divided by its 63 steps, the stricter of the two readings of a span over
64 codes. At tt and 3.0 GHz the fine gain is 140 kHz a code (loop bench's search at a 1 ps step), so one fine
code moves the feedback edge by 0.19 ps a reference cycle. The DCO's frequencies read about 0.6% high at 50 steps a
cycle against a 1 ps step, which the band ends carry as margin and the loop bench corrects for.

## Closed loop at 3.0 GHz (loop and settle benches)

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| transistor loop holds lock over 11 reference cycles | 1 | 1 | 1 | 1 |
| phase error at the first and last sample | | 47.6, 34.6 ps | 64.5, 46.9 ps | 36.5, 27.2 ps |
| reference spur, last eight cycles, trend removed | at most -33 dBc | -74.5 dBc | -69.7 dBc | -74.9 dBc |
| power from both supplies | at most 12 mW at tt | 2.50 mW | 1.71 mW | 3.76 mW |
| settling run locked over its last 20 cycles | 1 | 1 | 1 | 1 |
| settling time to the lock flag | | 276 ns | 300 ns | 260 ns |

The transistor run starts in lock with the codes that the bench's own search finds for 3.0 GHz, and with the
reference placed so that the first TDC sample reads two codes late. The filter's gains are rescaled from the
measured fine gain and TDC tap, as the normalisation step of the full sequencer will do. The settling run starts
10 TDC codes late with the fine code 6 codes off, with the DCO, divider and retiming flop behavioural and fitted
to the corner's block benches, and the reference receiver, TDC and logic as built.

## Blocks

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| TDC tap, mean (least, greatest) | 8.34 (8.25, 8.56) ps | 11.20 (11.13, 11.31) ps | 6.46 (6.38, 6.69) ps | tdc |
| TDC lock offset, stop after start at four ones | 30.9 ps | 42.1 ps | 23.6 ps | tdc |
| TDC words with the wrong decoded sign | 0 of 73 | 0 of 69 | 0 of 73 | tdc |
| reference receiver delay | 31.4 ps | 37.8 ps | 27.0 ps | refrx |
| reference receiver duty cycle | 50.04% | 50.11% | 49.96% | refrx |
| divider counts right, N = 10 to 14 | yes | yes | yes | div |
| retiming flop clock to output | 33.3 ps | 48.7 ps | 23.8 ps | retime |
| retiming flop setup, hold margin at 3.5 GHz | 145, 114 ps | 120, 114 ps | 154, 112 ps | retime |

The TDC sweep leaves about six samples a corner unjudged, where the feedback edge is within a line length of half
a reference period late. There the reference's falling edge has reached the first tap and the word reads early,
which is as far from lock as late.

## Not yet measured

Lock time from reset, bandwidth, peaking, random jitter, the 0 to 90 degree spacing under mismatch and the model's
agreement with the transistors need the C++ loop model, the full sequencer and the phase bench, which are not built
yet. `signoff/pending` lists each with its reason.
