Atarin closed loop: analog macro or its model, logic in d_cosim
* run.inc comes from the loop script: the DUT line, the reference source, initial conditions and the run length
.include signoff.inc
.include levels.inc
.include run.inc

* supplies: analog macro, logic and its drivers
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}

* reference from a kit buffer through 200 ohm
xrefdrv 0 vdl refsrc refdrv BUFx2_ASAP7_75t_L
Rsrc refdrv ref_in 200

* clock spine
Cspine clk_out 0 {40f*cscale}

* loop logic
xlogic vdl 0 ref tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7
+ cnt2_0 cnt2_1 cnt2_2 cnt2_3 cnt2_4 cnt6_0 cnt6_1 cnt6_2 cnt6_3 cnt6_4
+ park c0 c1 c2 c3 f0 f1 f2 f3 f4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ d0 d1 d2 d3 d4 d5 logic_cosim

* 1 Tohm and 0.01 fF on every node, because the bias start-up stalled the solver without them
.option method=trap rshunt=1e12 cshunt=1e-17
* Breakpoints closer than 0.1 ps merge: a time point that landed 2.5e-24 s before a corner of
* the reference source collapsed the time step at ss
.option minbreak=1e-13

.control
run
let last_time = time[length(time) - 1]
print last_time
wrdata waves.txt v(ref) v(xdut.ref_tdc) v(xdut.a1) i(vdd)
.endc
.end
