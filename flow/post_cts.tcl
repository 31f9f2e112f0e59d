# ----------------------------------------------------------------------------
# post_cts.tcl  timing repair once the clock trees are built
# ----------------------------------------------------------------------------

# Reading the constraints again drops the propagated flag of the new trees.
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
