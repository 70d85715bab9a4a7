foreach name {TIMING_ODB TIMING_LIBERTY TIMING_SDC TIMING_RULES TIMING_RC_SCALE TIMING_SPEF} {
  if {![info exists ::env($name)]} {
    error "timing.tcl: $name is not set"
  }
}

read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# extraction
# The kit's rules hold one nominal corner, so resistance and capacitance are scaled for the corner.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
set scale $::env(TIMING_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

puts "== check_setup"
check_setup -verbose

puts "== setup"
report_worst_slack -max -digits 3

puts "== hold"
report_worst_slack -min -digits 3

puts "== flag hold"
report_checks -path_delay min -from [get_ports {flag[*]}] -format full_clock -digits 3

puts "== clock latency"
report_clock_latency -digits 3

puts "== cells"
report_cell_usage

puts "== core"
set core [[ord::get_db_block] getCoreArea]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
puts [format "core area %.1f um2" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]

puts "== worst setup path"
report_checks -path_delay max -format full_clock -digits 3

puts "== worst hold path"
report_checks -path_delay min -format full_clock -digits 3

puts "== limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "== end"
