# ----------------------------------------------------------------------------
# post_cts.tcl    timing repair against the built clock tree
# ----------------------------------------------------------------------------

# The SDC propagates its clocks once the tree is built.
set ::clock_tree_built 1
source $::env(NEESO_SDC)

repair_timing_helper
detailed_placement
