Atarin behavioural loop in lock with seeded frequency noise, for the detector reads
* run.inc comes from the random-jitter budget: supply, reference, model and logic instances, the
* seeded noise on the model's frequency input and run length
.include signoff.inc
.include levels.inc
.include run.inc

* logic supply and its drivers
Vdl vdl 0 {vdd}

* reference from a kit buffer through 200 ohm
xrefdrv 0 vdl refsrc refdrv BUFx2_ASAP7_75t_L
Rsrc refdrv ref_in 200

* clock spine
Cspine clk_out 0 {40f*cscale}

.option method=trap
.control
run
let last_time = time[length(time) - 1]
print last_time
linearize v(n.xdut.ndco#phase) v(xdut.ref_tdc)
wrdata phase.txt v(n.xdut.ndco#phase) v(xdut.ref_tdc)
.endc
.end
