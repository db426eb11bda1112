# -----------------------------------------------------------------------------
# slack.tcl  worst slacks of the routed trim logic at one corner
# -----------------------------------------------------------------------------

# The final database is timed with only the named corner's Liberty and with
# the flow's final SPEF. That SPEF is OpenRCX's from the platform's rules, one
# RC corner, so both Liberty corners see the same parasitics.

foreach name {TRIM_ODB TRIM_SPEF TRIM_SDC TRIM_LIBERTY TRIM_CORNER} {
    if {![info exists ::env($name)]} { error "$name is not set" }
}

read_db      $::env(TRIM_ODB)
read_liberty $::env(TRIM_LIBERTY)

# A set_load after the SPEF is timed wrongly until the SPEF is read again
read_spef $::env(TRIM_SPEF)
set ::clock_tree_built 1
read_sdc  $::env(TRIM_SDC)
read_spef $::env(TRIM_SPEF)

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

set corner $::env(TRIM_CORNER)
puts [format "slack %s setup %.4f" $corner [worst_slack -max]]
puts [format "slack %s hold %.4f"  $corner [worst_slack -min]]
