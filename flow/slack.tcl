# ==============================================================================
# slack.tcl  Worst slack of the routed database at one corner
# ==============================================================================

foreach name {TALRO_CORNER TALRO_LIBERTY TALRO_ODB TALRO_SPEF TALRO_SDC TALRO_SLACK} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "slack.tcl: $name is not set"
    }
}

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

foreach liberty $::env(TALRO_LIBERTY) {
    read_liberty $liberty
}
read_db      $::env(TALRO_ODB)
read_spef    $::env(TALRO_SPEF)

# The port delays count from the tree's mean arrival, and set_load only
# reaches the timing once the SPEF is read again.
set ::clock_tree_built 1
read_sdc  $::env(TALRO_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TALRO_SPEF)

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

if {![check_setup -verbose]} {
    error "slack.tcl: check_setup found unconstrained or unclocked logic"
}

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set setup [worst_slack -max]
set hold  [worst_slack -min]

set report [open $::env(TALRO_SLACK) w]
puts $report "corner         = $::env(TALRO_CORNER)"
puts $report "setup_slack_ns = [format %.4f $setup]"
puts $report "hold_slack_ns  = [format %.4f $hold]"
close $report
