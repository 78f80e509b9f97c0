# Setup and hold of the synthesised logic at one corner, 4 ns on ref_clk with a 5% derate
foreach library [split $::env(STA_LIBERTY) " "] {
  read_liberty $library
}
read_verilog $::env(STA_NETLIST)
link_design atarin_logic

# The kit's Liberty is in ps and fF; commands and reports here are in ns
set_cmd_units -time ns -capacitance fF

create_clock -name ref_clk -period 4.0 [get_ports ref_clk]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Ports of the analog macro, 400 ps in and out of ref's rising edge. The TDC and the counts
# change that soon after ref rises and are sampled on the falling edge, so their paths have
# 2 ns less 400 ps for setup and hold.
set data_inputs [get_ports {fcw[*] tdc[*] cnt2[*] cnt6[*] reg_write reg_address[*] reg_write_data[*]}]
set_input_delay 0.4 -clock ref_clk $data_inputs
set_output_delay 0.4 -clock ref_clk [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_load 1.0 [all_outputs]

# rst_n is asserted asynchronously and released through the reset synchroniser. The register
# file is clocked by its own write strobe and holds quasi-static fields that are written before
# they are used, so its flops are left unclocked and their paths untimed.
set_false_path -from [get_ports rst_n]

# The synchronised reset reaches every flop unbuffered here, so its recovery and removal are
# reported apart from the datapath
puts "== setup"
report_checks -path_delay max -path_group ref_clk -format full -digits 3
puts "== hold"
report_checks -path_delay min -path_group ref_clk -format full -digits 3
puts "== recovery"
report_checks -path_delay max -path_group asynchronous -format full -digits 3
puts "== removal"
report_checks -path_delay min -path_group asynchronous -format full -digits 3
puts "== setup endpoints"
report_checks -path_delay max -path_group ref_clk -format end -group_path_count 8 -endpoint_path_count 1
puts "== end"
