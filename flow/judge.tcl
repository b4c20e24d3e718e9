# One corner an openroad run: the final odb with the final SPEF, the committed SDC and its 5 % derate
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

proc total_power_uw {} {
  return [format %.2f [expr { [lindex [sta::design_power [sta::cmd_scene]] 3] * 1e6 }]]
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

# VECTORLESS
# d is a fresh decision each clock; rst_n, cal and avg hold still while converting
set_power_activity -input_ports d -activity 0.5
set_power_activity -input_ports {rst_n cal avg[*]} -activity 0
report_power
figure power_vectorless_uw [total_power_uw]

# ACTIVITY
# Gate-level dumps of this netlist (flow/storc_activity_tb.sv): a -1 dBFS 99.6 kHz sine, AVG 0,
# the model's noise on, over 200 normal conversions after calibration, and calibration alone. The
# cells are zero-delay, so glitches are not in the figure.
set signal_pins {}
foreach pin [get_pins -of_objects [get_cells *]] {
  if { [get_property $pin direction] in {input output} } { lappend signal_pins $pin }
}

# Every pin is cleared before a dump is read, so none keeps the last dump's activity or a default.
# Pins the dump missed take OpenSTA's propagated defaults, the very guess the dump replaces: below
# 98 % of the cells' signal pins the figure is no longer the workload's, so the judge fails. The
# clock tree's pins count as annotated, because OpenSTA gives them the SDC clock in place of the
# dump's, and read_vcd warns if the two periods differ.
proc read_activity { vcd } {
  global signal_pins
  unset_power_activity -input_ports [all_inputs]
  foreach pin $signal_pins { unset_power_activity -pins $pin }
  read_vcd -scope storc_activity_tb/u_gate $vcd
  set annotated 0
  foreach pin $signal_pins {
    if { [lindex [get_property $pin activity] 2] in {vcd clock} } { incr annotated }
  }
  set pct [expr { 100.0 * $annotated / max(1, [llength $signal_pins]) }]
  if { $pct < 98.0 } {
    puts "judge: [file tail $vcd] annotates $annotated of [llength $signal_pins] signal pins"
    exit 1
  }
  return [format %.2f $pct]
}

read_activity $::env(JUDGE_VCD_CALIBRATION)
figure power_calibration_uw [total_power_uw]

set annotated_pct [read_activity $::env(JUDGE_VCD)]
report_activity_annotation
report_power
figure power_uw [total_power_uw]
figure power_annotated_pct $annotated_pct
