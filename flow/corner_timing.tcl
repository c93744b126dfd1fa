# Routed timing at one corner
# Environment: FLOW_HOME, LASMA_RESULTS (the flow's results), LASMA_SDC, LASMA_CORNER, LASMA_LIBS (this corner's
# Liberty files alone) and LASMA_REPORT

# Read the routed design and its parasitics
set platform $::env(FLOW_HOME)/platforms/asap7
read_lef $platform/lef/asap7_tech_1x_201209.lef
read_lef $platform/lef/asap7sc7p5t_28_R_1x_220121a.lef
foreach library $::env(LASMA_LIBS) { read_liberty $library }
read_db $::env(LASMA_RESULTS)/6_final.odb
read_spef $::env(LASMA_RESULTS)/6_final.spef

# Constrain with the built tree
set ::clock_tree_built 1
source $::env(LASMA_SDC)
set_propagated_clock [all_clocks]

# Count the logic's cells, taps left out
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  if {[[$instance getMaster] getType] eq "CORE"} { incr cells }
}

# Log the worst paths
set_cmd_units -time ns
report_checks -path_delay max -format full_clock_expanded -digits 1
report_checks -path_delay min -format full_clock_expanded -digits 1

# Write the report
sta::redirect_file_begin $::env(LASMA_REPORT)
puts "corner $::env(LASMA_CORNER)"
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
# Power at the loop's own rates: in lock clk_fb runs at N times the reference over N, 250 MHz like clk_ref, where
# the SDC gives it the fastest rate that the coarse search can visit, so it is created again at 4 ns for the power
# report alone, after the slacks, in the command units of ns set above. The activity is OpenSTA's default for the
# inputs, propagated.
create_clock -name clk_fb -period 4 [get_ports clk_fb]
set_propagated_clock [get_clocks clk_fb]
report_power -digits 6
puts "cells $cells"
sta::redirect_file_end
