Atarin analog macro at a fixed code with the reference running, supply current of every block
* run.inc comes from benches/macro_power.py: cells, the macro's blocks, sources, probes and run length
.include run.inc

* 1 Tohm and 0.01 fF on every node, as in the macro's fixed-code runs
.option method=trap rshunt=1e12 cshunt=1e-17 klu
.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt all
let last_time = time[length(time) - 1]
print last_time
.endc
.end
