set corner $::env(LUBTICK_CORNER)
set results $::env(LUBTICK_RESULTS)

foreach lib $::env(LUBTICK_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(LUBTICK_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# PATHS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# FIGURES
foreach {check min_max} {setup max hold min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $min_max]]
  if { abs($slack) > 1e6 } {
    error "no $check path was timed at $corner"
  }
  puts [format "FIGURE %s_slack_%s_ns = %.3f" $check $corner $slack]
}
