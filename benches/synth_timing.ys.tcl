# Synthesis of the loop logic onto the ASAP7 RVT cells, for the timing check
yosys -import

set sources [split $::env(SYNTH_SOURCES) " "]
set libraries [split $::env(SYNTH_LIBERTY) " "]
set flops $::env(SYNTH_FLOPS)
set netlist $::env(SYNTH_NETLIST)
set dont_use {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*}

set dont_use_args {}
foreach pattern $dont_use {
  lappend dont_use_args -dont_use $pattern
}
set liberty_args {}
foreach library $libraries {
  lappend liberty_args -liberty $library
}

foreach library $libraries {
  read_liberty -lib -ignore_miss_dir -setattr blackbox $library
}
read_slang --top atarin_logic {*}$sources

hierarchy -check -top atarin_logic
synth -top atarin_logic -flatten

# Registers take the names of their outputs, for the timing report
yosys rename -wire {t:$_*DFF*}

# Flops, then logic mapped for the 4 ns period (in ps) with the flow's own ABC script, which
# buffers and sizes
dfflibmap -liberty $flops {*}$dont_use_args
opt
set constraints [open $::env(SYNTH_CONSTR) w]
puts $constraints "set_driving_cell BUFx2_ASAP7_75t_R"
puts $constraints "set_load 3.898"
close $constraints
abc -script $::env(FLOW_HOME)/scripts/abc_speed.script -D 4000 -constr $::env(SYNTH_CONSTR) \
  {*}$liberty_args {*}$dont_use_args

# Constants and cleanup
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
setundef -zero
splitnets
opt_clean -purge

tee -o $::env(SYNTH_STAT) stat {*}$liberty_args
check -assert
write_verilog -noattr -noexpr -nohex -nodec $netlist
