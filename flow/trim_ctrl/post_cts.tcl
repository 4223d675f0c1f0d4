# ----------------------------------------------------------------------------
# post_cts.tcl   Port budgets from the built tree, then timing repair
# ----------------------------------------------------------------------------

# Port delays count from the mean clock arrival at the registers, which
# exists only now, so the constraints are read again before repair. The
# parasitics are estimated again after them, because a load set later than
# the parasitics is timed wrongly.
set ::clock_tree_built 1
source $::env(TRIM_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
