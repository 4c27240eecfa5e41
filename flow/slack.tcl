source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

# routed result
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# detailed routing leaves its last violations in the DRC marker category
set markers [[ord::get_db_block] findMarkerCategory DRC]
if { $markers == "NULL" } {
  error "6_final.odb holds no DRC markers from detailed routing"
}
set figures [list route_violations [$markers getMarkerCount]]

# worst slack at each corner
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack -$min_max -corner $corner]
    if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
      error "no constrained $check path at the $corner corner"
    }
    lappend figures ${check}_slack_${corner}_ns [format %.3f $slack]
  }
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/slack_$corner.rpt
}

set out [open $::env(FLOW_FIGURES) w]
foreach {name value} $figures {
  puts $out "$name = $value"
}
close $out
