# Timing repair against the built tree
# ORFS has unset SDC_FILE by this step, so the path comes in as SEQ_SDC_FILE.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
