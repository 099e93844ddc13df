#============================================================================
# slack.tcl  worst slack of the routed sequencer at each corner
#============================================================================
# The stock flow's run target starts this script, so the corners, Liberty
# files, SDC and result folders are those of flow/config.mk.
set results $::env(RESULTS_DIR)
set report  $::env(REPORTS_DIR)/6_slack.rpt
file delete $report

#----------------------------------------------------------------------------
# Corners
#----------------------------------------------------------------------------
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

#----------------------------------------------------------------------------
# Routed design
#----------------------------------------------------------------------------
read_db   $results/6_final.odb
read_sdc  $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

#----------------------------------------------------------------------------
# Slack report
#----------------------------------------------------------------------------
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $report a]
    puts $stream "corner $corner $check"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
