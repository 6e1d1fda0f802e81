#-----------------------------------------------------------------------
# post_cts.tcl
# Timing repair of pump_ctrl once its clock tree is built
#-----------------------------------------------------------------------

# The stock flow's SDC_FILE is unset at this step, so the path comes by
# a name of its own.
set ::clock_tree_built 1
source $::env(PUMP_CTRL_SDC)
repair_timing_helper
detailed_placement
