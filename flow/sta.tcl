# Sign-off STA and power of the routed LOGAB logic, one Liberty corner a run:
#   openroad -exit -no_init flow/sta.tcl   (from flow/run_flow.sh)
# Environment: LOGAB_RESULTS (the flow's results folder), LOGAB_SDC (flow's SDC
# source, flow/logab_logic.sdc), LOGAB_LIB (one Liberty file), LOGAB_CORNER (its
# name), LOGAB_VCD (optional: the gate-level frame's dump, for report_power),
# LOGAB_PATHS (file for the worst paths, for reading).
# Output: sections opened by "#### NAME", read by meas/flow_report.py; each holds
# OpenSTA's own report text. Anything else the tools print inside a section is
# an unparsed line there, and fails the bench.

foreach v {LOGAB_RESULTS LOGAB_SDC LOGAB_LIB LOGAB_CORNER LOGAB_PATHS} {
  if { ![info exists ::env($v)] || $::env($v) eq "" } {
    puts "Error: $v is not set"
    exit 1
  }
}
set results $::env(LOGAB_RESULTS)
foreach f [list $results/6_final.odb $results/6_final.spef $::env(LOGAB_SDC) $::env(LOGAB_LIB)] {
  if { ![file readable $f] } {
    puts "Error: cannot read $f"
    exit 1
  }
}

# Only this corner's Liberty is loaded: each corner is timed on its own.
read_liberty $::env(LOGAB_LIB)
read_db $results/6_final.odb
read_sdc $::env(LOGAB_SDC)
# Parasitics extracted by the flow (OpenRCX, the platform's rules) from the routed block.
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "#### corner"
puts "corner $::env(LOGAB_CORNER)"
puts "liberty [file tail $::env(LOGAB_LIB)]"

# The derate as OpenSTA holds it after reading the SDC, written back by the tool.
puts "#### derate"
set held_sdc [file rootname $::env(LOGAB_PATHS)].sdc
write_sdc $held_sdc
set held [open $held_sdc]
foreach line [split [read $held] "\n"] {
  if { [string match "set_timing_derate *" $line] } { puts $line }
}
close $held

# Unclocked registers, unconstrained endpoints, loops: none may be left.
puts "#### checks"
check_setup -verbose

puts "#### setup"
report_worst_slack -max -digits 4

puts "#### hold"
report_worst_slack -min -digits 4

# Slew, capacitance and fanout limits of the Liberty (the fanout limit of 8 binds
# the clock tree on this kit).
puts "#### drv"
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Standard-cell area without the fill cells, the cell count, and the block's
# footprint (die, with the power ring).
puts "#### area"
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cell_area 0.0
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] eq "CORE_SPACER" } { continue }
  set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
  incr cells
}
set die [$block getDieArea]
puts [format "cell_area_um2 %.3f" $cell_area]
puts [format "cells %d" $cells]
puts [format "die_um %.3f %.3f" [expr { double([$die dx]) / $dbu }] [expr { double([$die dy]) / $dbu }]]

if { [info exists ::env(LOGAB_VCD)] && $::env(LOGAB_VCD) ne "" } {
  puts "#### power"
  read_vcd -scope logab_power_tb/dut $::env(LOGAB_VCD)
  report_activity_annotation
  report_power -digits 6
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $::env(LOGAB_PATHS)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $::env(LOGAB_PATHS)

puts "#### end"
