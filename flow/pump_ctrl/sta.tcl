#-----------------------------------------------------------------------
# sta.tcl
# Worst slack of the routed pump_ctrl at one corner
#-----------------------------------------------------------------------

# ------------------------------------------------------------ design
read_liberty $::env(LIBERTY)
read_db $::env(ODB)

set ::clock_tree_built 1
read_sdc $::env(SDC)

# ------------------------------------------------------------ parasitics
# Each corner takes the kit's own RC rules (max at slow, min at fast),
# where the stock final report extracts with nominal rules.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

# ------------------------------------------------------------ slack
check_setup -verbose
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
