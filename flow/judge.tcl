# One corner a session: the final odb with the final SPEF, the committed SDC and its 5 % derate
set results $::env(FLOW_RESULTS)
set corner $::env(JUDGE_CORNER)

read_liberty $::env(JUDGE_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

proc figure { name value } {
  puts "judge $name = $value"
}

# TIMING
if { $corner ne "typical" } {
  figure setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]
  figure hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]
  report_checks -path_delay max -format full_clock_expanded -digits 3
  report_checks -path_delay min -format full_clock_expanded -digits 3

  # electrical rules of the corner's Liberty and the SDC
  figure max_slew_violations [sta::max_slew_violation_count]
  figure max_capacitance_violations [sta::max_capacitance_violation_count]
  exit
}

# AREA AND POWER
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] ne "CORE" } { continue }
  incr cells
  set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
}
set core [$block getCoreArea]
set die [$block getDieArea]
figure cells $cells
figure cell_area_um2 [format %.1f $cell_area]
figure core_area_um2 [format %.1f [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]]
figure die_area_um2 [format %.1f [expr { double([$die dx]) * [$die dy] / $dbu / $dbu }]]

# ACTIVITY
# d is a fresh decision each clock; rst_n, cal and avg hold still while converting
set_power_activity -input_ports d -activity 0.5
set_power_activity -input_ports {rst_n cal avg[*]} -activity 0
report_power
