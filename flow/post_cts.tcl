# REPAIR AFTER THE TREE
# The stock repair after the tree is skipped, and done here on the project's constraints,
# because the flow has dropped SDC_FILE by this stage.
set ::clock_tree_built 1
source $::env(JULBAR_SDC)
estimate_parasitics -placement
repair_timing_helper
source $::env(JULBAR_ROOT)/flow/padding.tcl
detailed_placement
check_placement -verbose
