read_db $::env(ROUTED_ODB)

# TIMING
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }
set ::clock_tree_built 1
source $::env(LOGIC_SDC_FILE)

# One extraction with the kit's nominal rules serves both corners. Before detailed routing the
# parasitics come from the global routes and the platform's wire RC.
if {$::env(MEASURE_STAGE) eq "route"} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(RCX_RULES)
  write_spef $::env(MEASURE_DIR)/routed.spef
  read_spef -corner slow $::env(MEASURE_DIR)/routed.spef
  read_spef -corner fast $::env(MEASURE_DIR)/routed.spef
} else {
  source $::env(PLATFORM_DIR)/setRC.tcl
  if {![grt::have_routes]} {
    puts "ERROR: the global-routed database holds no routes"
    exit 1
  }
  estimate_parasitics -global_routing
}

set report [open $::env(MEASURE_DIR)/slack.rpt w]
foreach corner {slow fast} {
  puts $report [format "%s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $report [format "%s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $report
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded > $::env(MEASURE_DIR)/setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -format full_clock_expanded > $::env(MEASURE_DIR)/hold_$corner.rpt
}

# CELLS
set counts [dict create]
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  dict incr counts "[$master getName] [$master getType]"
}
set report [open $::env(MEASURE_DIR)/cells.rpt w]
foreach key [lsort [dict keys $counts]] {
  puts $report "$key [dict get $counts $key]"
}
close $report

# ANTENNAS
if {$::env(MEASURE_STAGE) eq "route"} {
  set report [open $::env(MEASURE_DIR)/antennas.rpt w]
  puts $report "antenna_nets [check_antennas]"
  close $report
}
