# Loop logic at the 250 MHz reference. Times are in ps and loads in fF, the kit's Liberty units.
current_design atarin_logic

create_clock -name ref_clk -period 4000 [get_ports ref_clk]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Ports of the analog macro, 400 ps in and out of ref's rising edge. The TDC and the counts
# change that soon after ref rises and are sampled on the falling edge, so their paths have
# 2 ns less 400 ps for setup and hold.
set data_inputs [get_ports {fcw[*] tdc[*] cnt2[*] cnt6[*] reg_write reg_address[*] reg_write_data[*]}]
set_input_delay 400 -clock ref_clk $data_inputs
set_output_delay 400 -clock ref_clk [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_load 1.0 [all_outputs]

# rst_n is asserted asynchronously and released through the reset synchroniser. The register
# file is clocked by its own write strobe and holds quasi-static fields that are written before
# they are used, so its flops are left unclocked and their paths untimed.
set_false_path -from [get_ports rst_n]
