Atarin ring impulse sensitivity: small charge kicks on one ring node at a lock code
* isf.inc comes from the random-jitter budget: oscillator and bias instances, codes, kicks, the
* current step on the ring supply, initial conditions and run length
.include signoff.inc
.include levels.inc
.include isf.inc

Vdd vdd 0 {vdd}
Vpark park 0 0

* 1 Tohm and 0.01 fF on every node, as in the fixed-code runs, for the bias start-up
.option method=trap rshunt=1e12 cshunt=1e-17
.control
run
wrdata isf.txt v(a1) v(a2) v(a3) v(a4) v(b1) v(b2) v(b3) v(b4) v(vring)
let last_time = time[length(time) - 1]
print last_time
.endc
.end
