Atarin oscillator at stepped codes and supplies: ring nodes, ring supply, count and clock output
* run.inc comes from benches/dco.py: the oscillator, its sources and initial conditions, and the run length
.include signoff.inc
.include levels.inc
.include run.inc

Cspine clk_out 0 {40f*cscale}

* 1 Tohm and 0.01 fF on every node, as in the macro's fixed-code runs
.option method=trap rshunt=1e12 cshunt=1e-17
.control
run
let last_time = time[length(time) - 1]
print last_time
wrdata waves.txt v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.vring) v(clk_out) v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) i(vdd)
.endc
.end
