Atarin macro at fixed codes: free-running frequency, ring supply and current
* point.inc comes from the loop script: code levels (.param), supply and run length
.include signoff.inc
.include levels.inc
.include point.inc

Vdd vdd 0 {vpoint}
Vrefin ref_in 0 0

* static codes
Vpark park 0 0
Vc0 c0 0 {vc0}
Vc1 c1 0 {vc1}
Vc2 c2 0 {vc2}
Vc3 c3 0 {vc3}
Vf0 f0 0 {vf0}
Vf1 f1 0 {vf1}
Vf2 f2 0 {vf2}
Vf3 f3 0 {vf3}
Vf4 f4 0 {vf4}
Vt0 t0 0 {vt0}
Vt1 t1 0 {vt1}
Vt2 t2 0 {vt2}
Vt3 t3 0 {vt3}
Vt4 t4 0 {vt4}
Vt5 t5 0 {vt5}
Vt6 t6 0 {vt6}
Vt7 t7 0 {vt7}
Vt8 t8 0 {vt8}
Vt9 t9 0 {vt9}
Vt10 t10 0 {vt10}
Vt11 t11 0 {vt11}
Vt12 t12 0 {vt12}
Vt13 t13 0 {vt13}
Vt14 t14 0 {vt14}

xdut vdd 0 ref_in ref clk_out park c0 c1 c2 c3 f0 f1 f2 f3 f4
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7
+ cnt2_0 cnt2_1 cnt2_2 cnt2_3 cnt2_4 cnt6_0 cnt6_1 cnt6_2 cnt6_3 cnt6_4 atarin_analog
Cspine clk_out 0 {40f*cscale}

.option method=trap
.control
run
wrdata point.txt v(xdut.a1) v(xdut.b1) v(xdut.vring) i(vdd)
.endc
.end
