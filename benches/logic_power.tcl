# Power of the logic at 250 MHz from the activity of a gate-level replay
foreach library [split $::env(POWER_LIBERTY) " "] {
  read_liberty $library
}
if {[info exists ::env(POWER_ODB)]} {
  read_db $::env(POWER_ODB)
} else {
  read_verilog $::env(POWER_NETLIST)
  link_design atarin_logic
}
if {[info exists ::env(POWER_SPEF)]} {
  read_spef $::env(POWER_SPEF)
}

set_cmd_units -time ns -capacitance fF
create_clock -name ref_clk -period 4.0 [get_ports ref_clk]
set_propagated_clock [all_clocks]

# Same drive and load as the timing check
set data_inputs [get_ports {fcw[*] tdc[*] cnt2[*] cnt6[*] reg_write reg_address[*] reg_write_data[*]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_load 1.0 [all_outputs]

read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)

if {[info exists ::env(POWER_SPEF)]} {
  puts "== parasitics"
  report_parasitic_annotation
}
puts "== annotation"
report_activity_annotation
puts "== power"
report_power -digits 6
puts "== end"
