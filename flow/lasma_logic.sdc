# LASMA logic constraints (ps, fF)
source /opt/signoff/sdc.tcl

# Clocks
create_clock -name clk_ref -period 4000 [get_ports clk_ref]

# The feedback clock's period is set below the fastest that the coarse search can visit. The search's fastest code
# ran the DCO at 4.53 GHz at ff in the divider bench (schematic) and 4.50 GHz in the model, which is 453 MHz
# (2208 ps) at N = 10. 2000 ps leaves 10% on that, and an extracted ring runs slower than its schematic.
create_clock -name clk_fb -period 2000 [get_ports clk_fb]

# Only Gray counts and two-flop synchronisers cross between the clocks
set_clock_groups -asynchronous -group {clk_ref} -group {clk_fb}

set_clock_uncertainty 20 [all_clocks]

# Derate every cell and net by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set inputs [delete_from_list [all_inputs] [get_ports {clk_ref clk_fb}]]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 2 [all_outputs]

# Port delays against each clock's mean arrival at its registers
set reference [at_mean_arrival clk_ref]
set feedback [at_mean_arrival clk_fb]

# The TDC's flops settle within 1000 ps of the reference's rising edge, and the logic captures tdc_q on the
# falling edge, half a period later.
set_input_delay {*}$reference -max 1000 [get_ports tdc_q*]
set_input_delay {*}$reference -min 0 [get_ports tdc_q*]

# Register bus from the clk_ref domain, 40% of the period
set bus [get_ports {reg_write reg_address* reg_write_data*}]
set_input_delay {*}$reference -max 1600 $bus
set_input_delay {*}$reference -min 0 $bus

# The reset's release comes from a synchroniser flop on clk_ref beside the logic. It must reach the falling-edge
# TDC capture flops too, so it gets 500 ps.
set_input_delay {*}$reference -max 500 [get_ports rst_n]
set_input_delay {*}$reference -min 0 [get_ports rst_n]

# Bank codes, divider select, flags and read data in the clk_ref domain
set outputs [delete_from_list [all_outputs] [get_ports ref_lost]]
set_output_delay {*}$reference -max 1600 $outputs
set_output_delay {*}$reference -min 0 $outputs

# ref_lost is a clk_fb flop
set_output_delay {*}$feedback -max 800 [get_ports ref_lost]
set_output_delay {*}$feedback -min 0 [get_ports ref_lost]
