# Worst setup and hold slack of the routed sequencer at each corner, with the SDC's derates
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $min_max]
    puts [format "slack %s %s %.4f ns" $check $corner [expr {$slack * 1e9}]]
  }
  report_checks -path_delay min_max -scenes $scene -format full_clock_expanded
}
