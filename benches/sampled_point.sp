Atarin macro at fixed codes with the reference running: ring frequency, ring supply, TDC clock
* point.inc comes from atarin/macro.py: supply, reference, code sources, temperature, initial conditions, run length
.include signoff.inc
.include levels.inc
.include point.inc

* reference from a kit buffer through 200 ohm, as in the loop, on a supply of its own
Vdl vdl 0 {vdd}
xrefdrv 0 vdl refsrc refdrv BUFx2_ASAP7_75t_L
Rsrc refdrv ref_in 200

Cspine clk_out 0 {40f*cscale}

* 1 Tohm and 0.01 fF on every node, because the bias start-up stalled the solver without them
.option method=trap rshunt=1e12 cshunt=1e-17
* Breakpoints closer than 0.1 ps merge, as in the loop deck
.option minbreak=1e-13
.control
run
wrdata point.txt v(xdut.a1) v(xdut.vring) i(vdd) v(xdut.ref_tdc)
let last_time = time[length(time) - 1]
print last_time
.endc
.end
