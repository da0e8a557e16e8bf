# Read the SDC again on the built tree, so that the port delays count from the
# registers' mean clock arrival, and repair only then
set ::clock_tree_built 1
source $::env(KAWMOD_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
