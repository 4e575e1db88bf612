define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# constraints as loaded, for the derate check
write_sdc -no_timestamp $::env(LOADED_SDC)

foreach corner {slow fast} {
  puts "figure setup_slack_${corner}_ns [sta::worst_slack -max -corner $corner]"
  puts "figure hold_slack_${corner}_ns [sta::worst_slack -min -corner $corner]"
}

# the counts crash unless a check report has run first
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(CHECK_REPORT)
puts "figure max_slew_violations [sta::max_slew_violation_count]"
puts "figure max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure max_fanout_violations [sta::max_fanout_violation_count]"
puts "figure antenna_violations [check_antennas]"

# cells without fill, tap and decap
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master isEndCap] || [string match *tapvpwrvgnd* [$master getName]]
      || [string match *decap* [$master getName]]} {
    continue
  }
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts "figure cells $cells"
puts "figure cell_area_um2 [format %.1f $area]"
