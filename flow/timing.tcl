# ============================================================================
# timing.tcl  Slack of the routed encoder at the slow and fast corners
# ============================================================================

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ----------------------------------------------------------------------------
# Constraint check and paths
# ----------------------------------------------------------------------------
check_setup -verbose > $reports/7_timing_setup.rpt

foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay min_max -fields {slew capacitance fanout} \
    -digits 3 >> $reports/7_timing_paths.rpt
}

# ----------------------------------------------------------------------------
# Worst slack
# ----------------------------------------------------------------------------
# The table is written under a temporary name and renamed once complete, so
# that a crash leaves no table behind.
set channel [open $reports/7_timing.rpt.tmp w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $side]
    puts $channel [format "%-5s %-5s %.4f" $corner $check [expr {$slack * 1e9}]]
  }
}
close $channel
file rename -force $reports/7_timing.rpt.tmp $reports/7_timing.rpt
