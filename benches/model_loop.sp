Atarin behavioural loop: fitted oscillator model with the logic in d_cosim
* run.inc comes from the model bench: supply, reference, model and logic instances, temperature and
* noise inputs, saves and run length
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
* The phase is written at the solver's own points. linearize fits a line through the nearest
* two points, and where a breakpoint stacks points a femtosecond apart it threw one grid value
* 0.07 cycles off.
wrdata phase.txt v(n.xdut.ndco#phase)
.endc
.end
