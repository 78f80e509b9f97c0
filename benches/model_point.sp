Atarin macro at fixed codes: ring frequency, ring supply and macro current against time
* point.inc comes from the model bench: supply, code sources, temperature, initial conditions, run length
.include signoff.inc
.include levels.inc
.include point.inc

Vrefin ref_in 0 0

Cspine clk_out 0 {40f*cscale}

* 1 Tohm and 0.01 fF on every node, because the bias start-up stalled the solver without them
.option method=trap rshunt=1e12 cshunt=1e-17
.control
run
wrdata point.txt v(xdut.a1) v(xdut.vring) i(vdd)
let last_time = time[length(time) - 1]
print last_time
.endc
.end
