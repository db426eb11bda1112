# -----------------------------------------------------------------------------
# post_cts.tcl  port budgets and timing repair on the built tree
# -----------------------------------------------------------------------------

# The port delays count from the mean clock arrival, which exists only once the
# tree is built, so the SDC is read again before the repair. SDC_FILE is erased
# at this stage, hence TRIM_SDC.
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
