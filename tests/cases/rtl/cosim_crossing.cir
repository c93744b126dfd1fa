LASMA settling-loop co-simulation across the reference edge
* Runs from a folder that holds header.sp, cells.sp, lasma_settle_cosim.inc, lasma_preset.txt and lasma_fit.txt.
.include header.sp
.include cells.sp
.include lasma_settle_cosim.inc

* Loosen the current tolerance: the kit cells' 10 micro-ohm parasitic resistors carry
* rounding noise above the default 1 pA, and Newton then stalls on a static buffer input.
.option klu abstol=1e-10

vsupply vdd 0 {vdd}
vground vss 0 0

* reference with the settling deck's 100 ps edges, crossing vdd/2 at 1 ns + 4 ns k
vref ref_clk vss pulse(0 {vdd} 0.95n 100p 100p 1.9n 4n)

* TDC word: ones = 4 (error -1) throughout
vq0 q0 vss {vdd}
vq1 q1 vss {vdd}
vq2 q2 vss {vdd}
vq3 q3 vss {vdd}
vq4 q4 vss 0
vq5 q5 vss 0
vq6 q6 vss 0
vq7 q7 vss 0

* loop under test
xloop ref_clk q0 q1 q2 q3 q4 q5 q6 q7 fb_clk lock vdd vss lasma_settle_cosim

* TDC stop load
cfb fb_clk vss 2f

* the settling deck's largest step
.control
tran 10p 161.5n 0 2p
wrdata cosim_crossing.txt v(ref_clk) v(fb_clk) v(lock)
.endc
.end
