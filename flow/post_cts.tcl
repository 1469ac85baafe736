# Port delays count from the registers' mean clock arrival, so the SDC is read again now that
# the tree exists, and the timing repair that the CTS step skipped runs here.
set ::clock_tree_built 1
source $::env(SPODEX_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
