* LASMA ring node noise currents at bias points of the cycle
.include @HEADER@
.include @NETLIST@
.include @BANKS@
.include @STAGE@

* supply
Vdda vdda 0 {vdda}

* stage of node p0 as read from the ring's netlist: the inverters that drive it from p135 (main) and p180 (cross),
* and its bank with the switch lines held at the noise codes
@STAGE_LINES@

* node held at its level, its current read as a voltage
Vnode node_level 0 dc 0
Vsense node node_level dc 0
Hsense sense 0 Vsense 1

* one noise run a bias point, device groups summed
* The default sparse solver is kept, because KLU gives wrong .noise results.
.control
@POINTS@
echo NODE_NOISE_END
.endc
.end
