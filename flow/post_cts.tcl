# ---------------------------------------------------------------- #
# post_cts.tcl  port budgets and timing repair on the built tree   #
# ---------------------------------------------------------------- #

# The port budgets count from the tree's mean arrival, so the constraints are
# read again now that it exists. A load set after the parasitics is timed
# wrongly until they are estimated again.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
