# LASMA datasheet

LASMA is an all-digital clock multiplier for the clock and strobe timing of a DRAM interface PHY on ASAP7. It takes
a 250 MHz reference and delivers N times its frequency, for N from 10 to 14, on two outputs 90 degrees apart. The
DCO is a four-stage pseudo-differential inverter ring with a 6-bit coarse bank on its nodes and 6-bit middle and
fine banks behind series bridging capacitors, so that the fine step is shrunk twice.

Every figure here names the bench that printed it in the CI run of 4d94ae0 (`signoff run signoff/lasma.toml` on a
clean clone) and says whether it is from the schematic (hand-written SPICE on the kit's BSIM-CMG models, with ideal
bank capacitors, estimated wire loads of 0.15 fF a net and no extraction) or from the model (the C++ loop model
around the Verilated logic, fitted by the model bench to that corner's schematic block runs).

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
| lowest frequency, codes 63 63 63 | at most 2.3 GHz | 1.366 GHz | 0.913 GHz | 2.098 GHz |
| highest frequency, codes 0 0 0 | at least 3.7 GHz | 5.632 GHz | 4.130 GHz | 7.596 GHz |
| smallest coarse overflow overlap | at least 0 | 25.3 MHz | 17.4 MHz | 36.6 MHz |
| smallest middle overflow overlap near 3.5 GHz | at least 0 | 6.2 MHz | 10.0 MHz | 2.6 MHz |
| average fine step near 3.5 GHz | at most 500 kHz | 196 kHz | 279 kHz | 126 kHz |

Every main inverter of the ring is one device of ten 8-fin fingers and every cross-coupling inverter one of
sixteen, with the nmos and pmos alike, and each phase buffer stage is four fingers of 6n/8p fins. The banks are sized for that ring: coarse
unit 4.36 fF, bridges 104 and 48 fF, and the switches sized for an RC under 5 ps at ss (10 ps for the fine bank's largest, behind two bridges). The bridged middle and fine nodes of each bank are held by an off one-fin nmos_rvt to ground, whose
leakage sets their DC level, since the kit has no resistor device. The overlaps carry about a megahertz of scatter
with the place of a row in its transient, so they move by that much between landings.

The fine step is the fine bank's span divided by its 63 steps, the stricter of the two readings of a span over
64 codes. At tt and 3.0 GHz the fine gain is 145 kHz a code at the loop's 2 ps step (loop bench's law check at codes
17 44 42), so one fine code moves the feedback edge by 0.19 ps a reference cycle. The DCO's frequencies read about 0.6% high at 50 steps a
cycle against a 1 ps step, which the band ends carry as margin and the loop bench corrects for.

## Closed loop at 3.0 GHz (loop and settle benches)

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| transistor loop holds lock over 11 reference cycles (schematic) | 1 | 1 | 1 | 1 |
| codes that ran, coarse, middle, fine (schematic) | | 17 44 41 | 6 33 40 | 37 34 29 |
| coarse and middle code changes in the step run (schematic) | | 0, 0 | 0, 0 | 0, 0 |
| phase step at the first sample, late of flop 4's flip (schematic) | | 12.4 ps | 16.8 ps | 9.8 ps |
| reference spur, last eight cycles, trend removed (schematic) | at most -33 dBc | -79.9 dBc | -68.9 dBc | -76.2 dBc |
| power from both supplies (schematic) | at most 12 mW at tt | 4.88 mW | 3.32 mW | 7.36 mW |
| model against transistors on the step, largest difference (model and schematic) | at most 20% | 3.94% | 0.88% | 5.89% |
| settling run locked over its last 20 of 100 cycles, lock flag high and TRACK in each (schematic, behavioural DCO) | 1 | 1 | 1 | 1 |
| settling time to the lock flag (schematic, behavioural DCO) | | 272 ns, cycle 68 | 280 ns, cycle 70 | 264 ns, cycle 66 |

The transistor run starts in lock with codes taken from the corner's fitted DCO law and checked at the loop's time
step, with the middle code stepped until the lock point lies at fine 18 to 45, so that the step's first updates do
not carry. It starts with the reference placed so that the first TDC sample reads error +3. The logic runs its own
decode and two-slope filter, with the gains that its normalisation would set from the measured fine gain and tap.
The model runs on the same codes, gains and step, and its phase error is compared cycle by cycle. Its flip points
come from the model bench's flips part, which drives the TDC through the receiver and the retiming flop, as in the
loop, searched to 1/4 ps, since the loop deck's own 2 ps step moves its TDC's flips by tenths of a picosecond. With flips from ramps the difference read 5.7, 8.3 and 12.5% (CI run of 0c5704b), and with the 20 ps ramps of
an earlier landing it reached 22.9% at ff. The settling
run starts 10 taps late with the fine code 6 codes off, lasts 100 reference cycles, and must hold the lock flag and
TRACK through its last 20.

Before the lock point was centred, the law's codes at ss put it at fine 56, the first update carried to the next
middle code with the reset ratio of 16 fine codes, and the agreement read 16.7%. With no carry it read 8.3% at ss on
the ramp-driven flips. On the ring of unit instances, with the wire loads doubled, the agreement at ff read 6.54%
(`signoff sim` of 07ab60b with `--at wscale=2`), and with the loop deck at a 1 ps step 1.84% (`signoff sim` at
c481c83).

## Calibration, loop dynamics and jitter (model bench)

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| lock from reset, worst of seeds 1 to 64, N = 10 to 14 and 16 starting phases | at most 4 us | 2.70 us | 2.39 us | 2.85 us |
| lock from reset, median of the seeds' worst runs | | 2.36 us | 2.07 us | 2.57 us |
| lock from reset, 90th percentile of the seeds' worst runs | | 2.48 us | 2.24 us | 2.68 us |
| lock from reset, worst of seeds 1001 to 1256, run once outside CI on the fits of the CI run of 656a484 | | 2.81 us | 2.83 us | 3.12 us |
| bandwidth after the refinement, N = 10 to 14 | 3 to 8 MHz | 3.77 to 4.81 MHz | 3.89 to 4.74 MHz | 3.58 to 4.12 MHz |
| peaking, largest of N = 10 to 14 | at most 1.5 dB | 1.34 dB | 1.36 dB | 1.17 dB |
| random jitter 10 kHz to 100 MHz, worst of N = 10, 12, 14 | at most 5 ps at ss | 1.81 ps | 2.13 ps | 1.38 ps |
| fastest DCO frequency driven from reset to lock | | 3.93 GHz | 3.78 GHz | 4.50 GHz |
| free-running ring near 3.0 GHz, L(1 MHz) | | -90.9 dBc/Hz | -89.4 dBc/Hz | -91.5 dBc/Hz |

Every figure in this table is from the model, fitted at the corner by the model bench: the DCO law from ten
transistor code sets, the TDC's eight flip points, the block delays, the ring's ISF from 48 charge kicks and its
node noise from .noise at 64 points of the cycle (the whole DCO as the netlist draws it, its eight ring nodes held
at their levels and the current into one node read, every device a source of its own), and the edge noise of the
receiver, TDC line and retiming flop
from .noise at their switching points. The jitter is an estimate from the ISF and .noise, since ngspice has no
periodic noise analysis. It breaks down at ss (each source alone, largest over N) into 1.93 ps from the ring's
white FM, 1.68 ps from its flicker FM, and 0.72, 0.73 and 0.71 ps from the receiver, the TDC line and the
retiming flop. The coarse search decides each bit but the last as soon as its count shows the sign. The worst lock
runs spent 261, 204 and 298 cycles in COARSE, 200, 170 and 100 in MIDDLE and 163, 130 and 174 in NORM at tt, ss and
ff, each in one attempt.

## Logic (logic bench)

The Verilated logic, closed around the model on the committed tt, ss and ff fits, failed none of its checks, and the
Icarus testbench passed its cases with no unknown output after reset, with and without clk_ref running (model and
RTL). The committed fits are those that the model bench wrote in the CI run of c9ddba7; this run's fits differ from
them only in the ring's two noise figures.
The cases and their figures are in the logic's user guide.

## Blocks

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| TDC tap, mean (least, greatest) | 8.29 (8.25, 8.50) ps | 11.18 (11.00, 11.25) ps | 6.43 (6.25, 6.50) ps | tdc |
| TDC lock offset, stop after start at flop 4's flip | 36.2 ps | 48.7 ps | 28.0 ps | tdc |
| TDC lock offset and mean tap with the receiver and retiming flop driving the TDC | 35.78, 8.30 ps | 47.45, 11.19 ps | 28.17, 6.40 ps | model (flips part) |
| TDC words with the wrong decoded sign | 0 of 72 | 0 of 71 | 0 of 73 | tdc |
| reference receiver delay | 31.4 ps | 37.8 ps | 27.0 ps | refrx |
| reference receiver duty cycle | 50.04% | 50.11% | 49.96% | refrx |
| divider counts right, N = 10 to 14, at 3.0 GHz and at the search's fastest clock (3.96, 3.59, 4.53 GHz) | yes | yes | yes | div |
| retiming flop clock to output | 33.3 ps | 48.7 ps | 23.8 ps | retime |
| retiming flop setup, hold margin at 3.5 GHz | 145, 114 ps | 120, 114 ps | 154, 112 ps | retime |

The TDC sweep leaves about six samples a corner unjudged, where the feedback edge is within a line length of half
a reference period late. There the reference's falling edge has reached the first tap and the word reads early,
which is as far from lock as late.

## Phase spacing under mismatch (phase bench, ss)

| Figure | Limit | ss |
|---|---|---|
| largest \|0 to 90 degree spacing - T/4\| at the 20 fF loads, 30 seeds, no trim | at most 4 ps | 2.02 ps (seed 16) |
| threshold-offset sigma drawn, least and greatest (56.6 mV / sqrt(nfin), at least 20 mV) | at least 20 mV | 20, 56.6 mV |
| spacing error with no offset (systematic) | | 0.08 ps |
| spread of the spacing over the 30 seeds (ring nodes, buffers) | | 1.14 ps (0.81, 0.65) |

The ring, phase buffers, divider and retiming flop run as lasma_top connects them at the codes that the corner's
DCO law fitted about 3.5 GHz puts nearest it (3.4905 GHz with no offset), each seed in an ngspice run of its own (schematic).
Every transistor instance, kit cells included, and every finger of a device with fingers, draws its offset from its
own fins, so a device's spread follows its area and not the number of units it is cut into, and each draw is
checked against its own sigma.

## Not yet measured

The logic's timing and power need the OpenROAD flow. `signoff/pending` lists it with its reason.

## Wire loads and crossings

With every estimated wire load doubled (`make wires` of ff65bed, doc/wires.md), every row holds but the settling
run at ff, which holds 3.0 GHz with every TDC sample in range but does not raise lock within its 100 cycles
(pending key wires-settle-ff). The TDC's tap lengthens by about a third at 2x, and lock from reset reads 3.59, 2.56
and 2.89 us at tt, ss and ff (model). At the four crossings of `make crossings` of ff65bed (doc/crossings.md), every
row of the dco, phase, tdc, refrx, div and retime benches holds, all on the schematic.
