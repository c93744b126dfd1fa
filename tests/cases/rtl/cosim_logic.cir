LASMA logic co-simulation check
* Runs from a folder that holds header.sp, cells.sp, lasma_logic_cosim.inc and lasma_preset.txt.
.include header.sp
.include cells.sp
.include lasma_logic_cosim.inc

* Loosen the current tolerance: the kit cells' 10 micro-ohm parasitic resistors carry
* rounding noise above the default 1 pA, and Newton then stalls on a static buffer input.
.option klu abstol=1e-10

vsupply vdd 0 {vdd}
vground vss 0 0

* ideal clocks, reference edges at 1 ns + 4 ns k
vref ref_clk vss pulse(0 {vdd} 0.99n 20p 20p 1.98n 4n)
vfb fb_clk vss pulse(0 {vdd} 1.026n 20p 20p 1.98n 4n)

* TDC word: ones = 4 (error -1), ones = 6 (+3) in cycle 5, early in cycle 9
vq0 q0 vss pwl(0 {vdd} 37.5n {vdd} 37.52n 0 41.5n 0 41.52n {vdd})
vq1 q1 vss pwl(0 {vdd} 37.5n {vdd} 37.52n 0 41.5n 0 41.52n {vdd})
vq2 q2 vss pwl(0 {vdd} 37.5n {vdd} 37.52n 0 41.5n 0 41.52n {vdd})
vq3 q3 vss pwl(0 {vdd} 37.5n {vdd} 37.52n 0 41.5n 0 41.52n {vdd})
vq4 q4 vss pwl(0 0 21.5n 0 21.52n {vdd} 25.5n {vdd} 25.52n 0)
vq5 q5 vss pwl(0 0 21.5n 0 21.52n {vdd} 25.5n {vdd} 25.52n 0)
vq6 q6 vss 0
vq7 q7 vss 0

* logic under test
xlogic ref_clk fb_clk q0 q1 q2 q3 q4 q5 q6 q7
+ c0 c1 c2 c3 c4 c5 m0 m1 m2 m3 m4 m5 f0 f1 f2 f3 f4 f5 s0 s1 s2 lock vdd vss lasma_logic_cosim

* pin loads
cc0 c0 vss 1f
cc5 c5 vss 1f
cm0 m0 vss 1f
cf0 f0 vss 1f
cs0 s0 vss 1f
clock lock vss 1f

.control
tran 10p 190n
wrdata cosim_logic.txt v(ref_clk) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(m0) v(m1) v(m2) v(m3) v(m4) v(m5) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(s0) v(s1) v(s2) v(lock)
.endc
.end
