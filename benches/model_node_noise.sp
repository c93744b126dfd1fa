* LASMA ring node noise currents at bias points of the cycle
.include @HEADER@
.include @NETLIST@
.include @BANKS@

* supply
Vdda vdda 0 {vdda}

* ring, its code pins held at the noise codes
Xdco p0 p45 p90 p135 p180 p225 p270 p315 c0 c1 c2 c3 c4 c5 m0 m1 m2 m3 m4 m5 f0 f1 f2 f3 f4 f5 vdda 0 lasma_dco
@CODES@

* ring nodes held at their levels, p0's current read as a voltage
Vp0 p0_level 0 dc 0 ac 1
Vsense p0 p0_level dc 0
Hsense sense 0 Vsense 1
Vp45 p45 0 dc 0
Vp90 p90 0 dc 0
Vp135 p135 0 dc 0
Vp180 p180 0 dc 0
Vp225 p225 0 dc 0
Vp270 p270 0 dc 0
Vp315 p315 0 dc 0

* start each operating point with gmin stepping
* Newton iteration from zero never converges on the held DCO, so every point went to gmin stepping after a full
* direct attempt; skipping that attempt gives the same solution (the groups within 2e-7) at a quarter less CPU.
.option noopiter

* one noise run a bias point, its spectral plot written whole
* The default sparse solver is kept, because KLU gives wrong .noise results. The plot is written to a raw file rather
* than summed here, since ngspice names some parts twice and a reference by name reaches only one of them.
.control
set sqrnoise
set filetype=binary
@POINTS@
echo NODE_NOISE_END
.endc
.end
