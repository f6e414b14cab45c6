# ---------------------------------------------------------------------------
# corner_slack.tcl  -  worst setup and hold slack at one corner
# ---------------------------------------------------------------------------
# The flow's final report gives one slack over both corners, so each corner
# is timed here alone, with its own Liberty, the SDC and the derate.
set corner  $::env(SOPRA_CORNER)
set results $::env(RESULTS_DIR)
set report  $::env(REPORTS_DIR)/6_slack_$corner.rpt

# libraries and layout
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db $results/6_final.odb

# constraints with the tree built
set ::clock_tree_built 1
source $::env(SOPRA_SDC_FILE)

# routed parasitics
read_spef $results/6_final.spef

# checks, into the log; recovery and removal of the reset's release
# count in the slack
set sta_recovery_removal_checks_enabled 1
check_setup -verbose
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

# No path at all gives an infinite slack, written as a word so that it
# cannot be read as a figure.
proc slack_text {value} {
    if {abs($value) > 1e20} {
        return "unconstrained"
    }
    return [format "%.4f" $value]
}

set setup [slack_text [worst_slack -max]]
set hold  [slack_text [worst_slack -min]]

# report, written whole at the end
set handle [open $report.part w]
puts $handle "corner    $corner"
puts $handle "setup_ns  $setup"
puts $handle "hold_ns   $hold"
close $handle
file rename -force $report.part $report
