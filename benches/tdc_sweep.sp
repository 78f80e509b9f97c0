Atarin TDC and count capture, reference phase swept across one DCO period
* sweep.inc comes from atarin.tdc_sweep: corner, cells, codes, reference source and run length
.include sweep.inc

Vdd vdd 0 {vdd}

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
Vd0 d0 0 {vd0}
Vd1 d1 0 {vd1}
Vd2 d2 0 {vd2}
Vd3 d3 0 {vd3}
Vd4 d4 0 {vd4}
Vd5 d5 0 {vd5}

* reference through a kit buffer and the pad resistance
Xdriver 0 vdd refsource refdriven BUFx2_ASAP7_75t_L
Rdriver refdriven ref_in {200*rscale}

xdut vdd 0 ref_in ref clk_out park c0 c1 c2 c3 f0 f1 f2 f3 f4
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 d0 d1 d2 d3 d4 d5
+ tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7
+ cnt2_0 cnt2_1 cnt2_2 cnt2_3 cnt2_4 cnt6_0 cnt6_1 cnt6_2 cnt6_3 cnt6_4 atarin_analog
Cspine clk_out 0 {40f*cscale}

* logic inputs on the TDC and count outputs
Ctdc0 tdc0 0 1f
Ctdc1 tdc1 0 1f
Ctdc2 tdc2 0 1f
Ctdc3 tdc3 0 1f
Ctdc4 tdc4 0 1f
Ctdc5 tdc5 0 1f
Ctdc6 tdc6 0 1f
Ctdc7 tdc7 0 1f
Ccnt2_0 cnt2_0 0 1f
Ccnt2_1 cnt2_1 0 1f
Ccnt2_2 cnt2_2 0 1f
Ccnt2_3 cnt2_3 0 1f
Ccnt2_4 cnt2_4 0 1f
Ccnt6_0 cnt6_0 0 1f
Ccnt6_1 cnt6_1 0 1f
Ccnt6_2 cnt6_2 0 1f
Ccnt6_3 cnt6_3 0 1f
Ccnt6_4 cnt6_4 0 1f

.option method=trap
.control
save v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.ref_tdc)
+ v(tdc0) v(tdc1) v(tdc2) v(tdc3) v(tdc4) v(tdc5) v(tdc6) v(tdc7)
+ v(cnt2_0) v(cnt2_1) v(cnt2_2) v(cnt2_3) v(cnt2_4) v(cnt6_0) v(cnt6_1) v(cnt6_2) v(cnt6_3) v(cnt6_4)
run
let last_time = time[length(time) - 1]
print last_time
set wr_singlescale
wrdata sweep.txt v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.ref_tdc)
+ v(tdc0) v(tdc1) v(tdc2) v(tdc3) v(tdc4) v(tdc5) v(tdc6) v(tdc7)
+ v(cnt2_0) v(cnt2_1) v(cnt2_2) v(cnt2_3) v(cnt2_4) v(cnt6_0) v(cnt6_1) v(cnt6_2) v(cnt6_3) v(cnt6_4)
.endc
.end
