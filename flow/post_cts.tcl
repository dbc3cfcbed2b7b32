source [file join [file dirname [info script]] keep.tcl]
keep::hold

# port budgets again on the built tree, then timing repair
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
