source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(REPORTS_DIR)/7_slack.rpt w]
puts $report "# worst slack in ps on 6_final.odb with 6_final.spef, derate from the sdc"
foreach corner {slow fast} {
  foreach {check min_max} {setup -max hold -min} {
    puts $report [format "%s %s %.2f" $corner $check [sta::worst_slack $min_max -corner $corner]]
  }
}
close $report
