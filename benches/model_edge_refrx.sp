* LASMA receiver edge noise, each stage at its switching point
.include @HEADER@
.include @NETLIST@
* The kit buffer's micro-ohm parasitics stall Newton at the default current tolerance, as in the block bench.
.option abstol=1e-10

* supplies
Vdd vdd 0 {vdd}

* receiver and its loads, as in the block bench
* The reference comes through 100 ohm: held for the input stage's noise, one pulse with 100 ps edges for the slews.
Vref ref_src 0 dc 0 ac 1 pulse(0 {vdd} 0.5n 100p 100p 1.9n 4n)
Rref ref_src ref_in 100
Xrefrx ref_in ref_clk vdd 0 lasma_refrx
Cstart ref_clk 0 {2f*cscale}
Xlogic 0 vdd ref_clk logic_clk BUFx2_ASAP7_75t_R
Clogic logic_clk 0 {0.5f*cscale}
Cref_in ref_in 0 {0.15f*wscale}
Cref_clk ref_clk 0 {0.15f*wscale}
Clogic_clk logic_clk 0 {0.15f*wscale}

* a second receiver for the output stage, its inner node ri held by a source
Vin_b ref_in_b 0 0
Xrefrx_b ref_in_b ref_clk_b vdd 0 lasma_refrx
Vri_b xrefrx_b.ri 0 dc 0 ac 1
Cstart_b ref_clk_b 0 {2f*cscale}
Xlogic_b 0 vdd ref_clk_b logic_clk_b BUFx2_ASAP7_75t_R
Clogic_b logic_clk_b 0 {0.5f*cscale}
Cref_clk_b ref_clk_b 0 {0.15f*wscale}
Clogic_clk_b logic_clk_b 0 {0.15f*wscale}

.control
set wr_singlescale
set wr_vecnames
set sqrnoise
@STAGES@

* slews of one pulse
if @SLEWS@
tran 1p 3n 0 1p
wrdata model_refrx.wave v(ref_in) v(xrefrx.ri) v(ref_clk)
end
echo EDGE_END
.endc
.end
