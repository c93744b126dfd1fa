# LASMA logic on ASAP7, stock flow settings
export DESIGN_NAME     = lasma_logic
export DESIGN_NICKNAME = lasma_logic
export PLATFORM        = asap7

export VERILOG_FILES      = $(sort $(wildcard $(LASMA_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LASMA_ROOT)/flow/lasma_logic.sdc

# Synthesise at the slow corner; repair and time at slow and fast
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan and placement
# At 45% and a density of 0.60 the detailed router took 1774 CPU s; at 30% and 0.45 it took 1478 s with the same
# slacks within 6 ps (flow runs of 92be46e, design-failure note on the logic's timing at the slow corner).
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45

# Repair the tree's timing once the SDC's port budgets follow the tree
# The SDC is sourced again after the tree with clock_tree_built set, so that every port delay counts from the
# mean clock arrival. ORFS unsets SDC_FILE by then, so its path goes under LASMA_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LASMA_ROOT)/flow/post_cts.tcl
export LASMA_SDC              = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 0

# Leave out what the bench does not read
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
export FILL_CELLS          =
