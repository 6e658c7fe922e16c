# Timing repair once the clock tree is built

# The output budgets count from the tree's mean arrival, which exists only now,
# so the constraints are read again before the repair. The loads they set are
# timed only after the parasitics are estimated again.
set ::clock_tree_built 1
source $::env(FAIT_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
