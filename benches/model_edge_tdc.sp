* LASMA TDC line edge noise, one stage at its switching point
.include @HEADER@
.include @NETLIST@

* supplies
Vdd vdd 0 {vdd}

* TDC line for the slews: one start pulse through 100 ohm, stop held low as between samples
Vstart start_source 0 pulse(0 {vdd} 100p 20p 20p 380p 1n)
Rstart start_source start 100
Vstop stop 0 0
Xtdc start stop q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 lasma_tdc
Cq0 q0 0 {0.5f*cscale}
Cq1 q1 0 {0.5f*cscale}
Cq2 q2 0 {0.5f*cscale}
Cq3 q3 0 {0.5f*cscale}
Cq4 q4 0 {0.5f*cscale}
Cq5 q5 0 {0.5f*cscale}
Cq6 q6 0 {0.5f*cscale}
Cq7 q7 0 {0.5f*cscale}

* one line stage held at its switching point, loaded as a line node: next stage, sampler input, wire
* The sampler's foot sits at the supply, where the precharged line leaves it between samples.
Vstage stage_in 0 dc 0 ac 1
Xstage stage_in stage_out vdd 0 lasma_tdc_inv
Xnext stage_out next_out vdd 0 lasma_tdc_inv
Xafter next_out after_out vdd 0 lasma_tdc_inv
Xsample next_out stage_out 0 vdd sample_q vdd 0 lasma_tdc_saff
Cstage stage_out 0 {0.15f*wscale}
Cnext next_out 0 {0.15f*wscale}

.control
set wr_singlescale
set wr_vecnames
set sqrnoise
@STAGES@

* slews at the lock tap's node, both edges
if @SLEWS@
tran 1p 800p 0 1p
wrdata model_tdc.wave v(start) v(xtdc.n10)
end
echo EDGE_END
.endc
.end
