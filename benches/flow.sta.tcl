# Timing, antennas and area of the laid-out logic at one corner, 4 ns on ref_clk with a 5% derate
foreach library [split $::env(FLOW_LIBERTY) " "] {
  read_liberty $library
}
read_db $::env(FLOW_ODB)

# The SDC is in the kit's ps; commands and reports below are in ns. The derate is set again after
# it, so the check keeps 5% whatever the flow's own SDC says.
read_sdc $::env(FLOW_SDC)
set_timing_derate -late 1.05
set_timing_derate -early 0.95
source $::env(FLOW_HOME)/platforms/asap7/setRC.tcl
if { $::env(FLOW_SPEF) ne "" } {
  read_spef $::env(FLOW_SPEF)
} else {
  estimate_parasitics -placement
}
set_propagated_clock [all_clocks]
set_cmd_units -time ns -capacitance fF

puts "== setup"
report_checks -path_delay max -path_group ref_clk -format full -digits 3
puts "== hold"
report_checks -path_delay min -path_group ref_clk -format full -digits 3
puts "== recovery"
report_checks -path_delay max -path_group asynchronous -format full -digits 3
puts "== removal"
report_checks -path_delay min -path_group asynchronous -format full -digits 3

# Fill, decap and tap cells are left out of the logic's cell area
puts "== area"
set block [ord::get_db_block]
set logic_area 0
set logic_cells 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master isFiller] || [$master getType] ne "CORE" || [string match {DECAP*} [$master getName]] } {
    continue
  }
  set logic_area [expr { $logic_area + [$master getWidth] * [$master getHeight] }]
  incr logic_cells
}
set units [expr { double([$block getDbUnitsPerMicron]) }]
set die [$block getDieArea]
set core [$block getCoreArea]
puts [format "cells %d" $logic_cells]
puts [format "cell_area_um2 %.3f" [expr { $logic_area / $units / $units }]]
puts [format "core_area_um2 %.3f" [expr { [$core dx] * [$core dy] / $units / $units }]]
puts [format "die_area_um2 %.3f" [expr { [$die dx] * [$die dy] / $units / $units }]]
puts [format "die_size_um %.3f %.3f" [expr { [$die dx] / $units }] [expr { [$die dy] / $units }]]

if { $::env(FLOW_ANTENNAS) } {
  puts "== antennas"
  puts "antenna_nets [check_antennas]"
}
puts "== end"
