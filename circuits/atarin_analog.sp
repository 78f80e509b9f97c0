* Atarin analog macro: bias, oscillator, reference buffer, dither delay, TDC, counter, retime, output buffer
.subckt atarin_analog vdd vss ref_in ref clk_out park c0 c1 c2 c3 f0 f1 f2 f3 f4
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 d0 d1 d2 d3 d4 d5
+ tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7
+ cnt2_0 cnt2_1 cnt2_2 cnt2_3 cnt2_4 cnt6_0 cnt6_1 cnt6_2 cnt6_3 cnt6_4

* bias and oscillator
xbias vdd vss pbias bias
xdco vdd vss pbias park c0 c1 c2 c3 f0 f1 f2 f3 f4
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ a1 a2 a3 a4 b1 b2 b3 b4 vring dco

* reference buffer, and the dithered copy that clocks the TDC and the retime
xrefbuf vdd vss ref_in ref refbuf
xdither vdd vss ref ref_tdc d0 d1 d2 d3 d4 d5 ref_dither

* phase-sampling TDC, each node against its complement
xsa0 vdd vss ref_tdc a1 b1 tdc0 strongarm
xsa1 vdd vss ref_tdc a2 b2 tdc1 strongarm
xsa2 vdd vss ref_tdc a3 b3 tdc2 strongarm
xsa3 vdd vss ref_tdc a4 b4 tdc3 strongarm
xsa4 vdd vss ref_tdc b1 a1 tdc4 strongarm
xsa5 vdd vss ref_tdc b2 a2 tdc5 strongarm
xsa6 vdd vss ref_tdc b3 a3 tdc6 strongarm
xsa7 vdd vss ref_tdc b4 a4 tdc7 strongarm

* edge counter on p0, retimed on p2 and p6
xcount vdd vss a1 b1 q0 q1 q2 q3 q4 counter
xretime vdd vss ref_tdc a3 b3 q0 q1 q2 q3 q4
+ cnt2_0 cnt2_1 cnt2_2 cnt2_3 cnt2_4 cnt6_0 cnt6_1 cnt6_2 cnt6_3 cnt6_4 retime

* clock output from p4, each level restorer on a phase and its complement
xoutbuf vdd vss b1 a1 clk_out outbuf

* wire loads
Cw_pbias pbias vss {0.15f*wire}
Cw_vring vring vss {0.15f*wire}
Cw_ref_tdc ref_tdc vss {0.15f*wire}
Cw_q0 q0 vss {0.15f*wire}
Cw_q1 q1 vss {0.15f*wire}
Cw_q2 q2 vss {0.15f*wire}
Cw_q3 q3 vss {0.15f*wire}
Cw_q4 q4 vss {0.15f*wire}
.ends atarin_analog
