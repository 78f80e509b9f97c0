Atarin detector and clock output with drawn thresholds: ring, reference path, eight flops, output buffer
* run.inc comes from benches/detector_mismatch.py: the drawn cells, sources, initial conditions and run length
.include signoff.inc
.include run.inc

.option method=trap rshunt=1e12 klu
.control
save v(a1) v(a2) v(a3) v(a4) v(b1) v(b2) v(b3) v(b4) v(ref_tdc)
+ v(tdc0) v(tdc1) v(tdc2) v(tdc3) v(tdc4) v(tdc5) v(tdc6) v(tdc7) v(clk_out)
run
let last_time = time[length(time) - 1]
print last_time
set wr_singlescale
wrdata waves.txt v(a1) v(a2) v(a3) v(a4) v(b1) v(b2) v(b3) v(b4) v(ref_tdc)
+ v(tdc0) v(tdc1) v(tdc2) v(tdc3) v(tdc4) v(tdc5) v(tdc6) v(tdc7) v(clk_out)
.endc
.end
