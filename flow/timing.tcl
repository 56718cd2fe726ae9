foreach name {TIMING_ODB TIMING_LIB TIMING_SDC TIMING_RCX_RULES TIMING_CORNER} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

# DESIGN AND ONE CORNER
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)

# REPORTS
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -violators
check_setup -unconstrained_endpoints

# A group with no path reads an infinite slack, which must not pass as a figure.
foreach kind {max min} {
  if {[sta::worst_slack_cmd $kind] > 1e-6} {
    error "no $kind path is timed"
  }
}

set corner $::env(TIMING_CORNER)
puts "corner $corner setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "corner $corner hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
