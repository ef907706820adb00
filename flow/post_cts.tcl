# After the clock tree: the SDC again, now with propagated clocks, then setup and hold repair
# at both corners and legalisation (SKIP_CTS_REPAIR_TIMING = 1 leaves both to this script).
set ::clock_tree_built 1
source $::env(SAR_LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
