LASMA settling-loop co-simulation check
* Runs from a folder that holds header.sp, cells.sp, lasma_settle_cosim.inc, lasma_preset.txt and lasma_fit.txt.
.include header.sp
.include cells.sp
.include lasma_settle_cosim.inc

* Loosen the current tolerance: the kit cells' 10 micro-ohm parasitic resistors carry
* rounding noise above the default 1 pA, and Newton then stalls on a static buffer input.
.option klu abstol=1e-10

vsupply vdd 0 {vdd}
vground vss 0 0

* ideal reference, edges at 1 ns + 4 ns k
vref ref_clk vss pulse(0 {vdd} 0.99n 20p 20p 1.98n 4n)

* TDC word: ones = 4 (error -1), ones = 7 (+5) in cycles 10 to 12
vq0 q0 vss {vdd}
vq1 q1 vss {vdd}
vq2 q2 vss {vdd}
vq3 q3 vss {vdd}
vq4 q4 vss pwl(0 0 41.5n 0 41.52n {vdd} 53.5n {vdd} 53.52n 0)
vq5 q5 vss pwl(0 0 41.5n 0 41.52n {vdd} 53.5n {vdd} 53.52n 0)
vq6 q6 vss pwl(0 0 41.5n 0 41.52n {vdd} 53.5n {vdd} 53.52n 0)
vq7 q7 vss 0

* loop under test
xloop ref_clk q0 q1 q2 q3 q4 q5 q6 q7 fb_clk lock vdd vss lasma_settle_cosim

* TDC stop load
cfb fb_clk vss 2f

.control
tran 10p 90n 0 1p
wrdata cosim_settle.txt v(ref_clk) v(fb_clk) v(lock)
.endc
.end
