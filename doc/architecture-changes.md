# Changes to the plan

These are the places where a measurement showed the architecture's plan wrong or out of reach, and what the design
does instead. Every figure is from the schematic, in the landing's CI run unless another run is named.

## Fine step and loop gains

The plan's nominal loop took a 250 kHz fine step at tt. The built DCO's fine gain at 3.0 GHz, tt is 140 kHz a code
(loop bench's code search at a 1 ps step), because the fine step is sized at ss and 3.5 GHz, where it is largest
(289 kHz there), and shrinks towards the loaded end of the band. One fine code therefore moves the feedback edge by
0.19 ps a reference cycle, not 0.33 ps. The filter's gains keep their design on the discrete-time loop (alpha
about 0.09, zeta about 1.2), and both loop benches rescale KP and KI by the measured fine gain and TDC tap, as the
sequencer's normalisation will. At tt this gives KP = 4.02 and KI = 0.063.

## TDC taps

A tap is two inverters, not one. With one-inverter taps read in adjacent pairs the flops flipped two at a time.
The TDC holds 160 transistors, and the loop deck 759 against the plan's 700.

## Middle span

The middle bank's half span misses DR-3's landing-error target at every corner (ff, 2.5 GHz: 3.36% against 5.94%),
because the fine-step limit caps the middle span at about 11% at ss and the same bank gives about a third of that
at ff. The coarse search's landing error must be absorbed by MIDDLE's carry into the coarse bank. The lock-time
row of the model will show whether that suffices.

## Phase buffers

The plan leaves the chain to the design. Each ring node drives one inverting first stage, p0 and p90 then drive
two stages in parallel into their 20 fF trees (24 ps edges at ss, against 61 ps from one stage), and every other
first stage carries 2.1 fF, the load of those two stages. The divider's clock comes from the first stage on p180
and the retiming clock from the one on p45, so the retiming edge still follows the divider's by 5T/8.
