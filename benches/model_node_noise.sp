* LASMA ring node noise currents at bias points of the cycle
.include @HEADER@
.include @NETLIST@

* supply
Vdda vdda 0 {vdda}

* drivers of node p0: the main units from p135 and the cross-coupling units from p180
Vmain main_in 0 dc 0 ac 1
Vcross cross_in 0 dc 0
Xm0 main_in node vdda 0 lasma_dco_main
Xm1 main_in node vdda 0 lasma_dco_main
Xm2 main_in node vdda 0 lasma_dco_main
Xm3 main_in node vdda 0 lasma_dco_main
Xx0 cross_in node vdda 0 lasma_dco_cross
Xx1 cross_in node vdda 0 lasma_dco_cross
Xx2 cross_in node vdda 0 lasma_dco_cross
Xx3 cross_in node vdda 0 lasma_dco_cross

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
