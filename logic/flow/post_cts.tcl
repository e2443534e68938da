# Timing repair once the clock tree is built
set ::clock_tree_built 1
read_sdc $::env(HABSP_SDC)
repair_timing_helper
detailed_placement
