# Worst slack of the routed logic with only the corner in CORNERS loaded

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# One corner to a session, because a divided clock takes the slow corner's
# latency up to its divider at the fast corner too when both are loaded.
if {[llength $::env(CORNERS)] != 1} {
  error "load exactly one corner, not '$::env(CORNERS)'"
}
set corner $::env(CORNERS)

set_cmd_units -time ns
puts "sevrx corner $corner"
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format end -digits 4
puts "sevrx corner $corner done"
