Atarin thermometer steps at the 4 GHz band, the oscillator with one draw of threshold mismatch
* dco_seed.inc and run.inc come from benches/therm.py: the drawn oscillator, its codes and the run length
.include signoff.inc
.include dco_seed.inc
.include run.inc

Vdd vdd 0 {vdd}
Xbias vdd 0 pbias bias
Cw_pbias pbias 0 {0.15f*wire}
Cw_vring vring 0 {0.15f*wire}

* KLU, because Sparse 1.3 took three to four times its CPU on two of the eight seeds, with equal results
.option method=trap rshunt=1e12 klu
.control
set wr_singlescale
run
wrdata therm.txt v(a1) v(a2) v(a3) v(a4) v(b1) v(b2) v(b3) v(b4)
let last_time = time[length(time) - 1]
print last_time
.endc
.end
