source [file join [file dirname [info script]] chopper_seq_padding.tcl]

# PORT BUDGETS FROM THE TREE
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
