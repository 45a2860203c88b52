# after the tree: read the SDC again so that clocks are propagated, then repair setup and hold
set ::clock_tree_built 1
source $::env(HOLD_CTRL_SDC)
repair_timing_helper
detailed_placement
