# ROUTED DESIGN AT EACH CORNER
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The flow's final report extracts one SPEF, with the platform's RCX rules, for both corners
read_spef $::env(RESULTS_DIR)/6_final.spef

# WORST SLACK
# format_time gives ns, and INF where a corner has no checked path
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    puts "slack $corner $check [sta::format_time [sta::worst_slack_scene $scene $min_max] 4]"
  }
}
