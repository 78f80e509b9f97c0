Atarin TDC flop: refbuf driving eight StrongARM flops
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 rscale=1 cscale=1 wire=1
.temp 25
.option method=trap
* 10 G on every node, because the ff operating point at -10 C has failed without it
.option rshunt=1e10

* cells under test
.include ../circuits/refbuf.sp
.include ../circuits/strongarm.sp

* BUFx2_ASAP7_75t_L with its M devices renamed to N, a private copy in the run folder.
* Write M0 and M3 with the rail as source. Drawn with the drain on the rail they stall the
* solver at some ref edges (timestep too small at the kit cell input).
.include bufx2_kit.sp

Vsupply vdd 0 {vdd}

* reference path
Vsource source 0 pulse(0 {vdd} 0.3n 20p 20p 1.98n 4n)
Xdriver 0 vdd source driven BUFx2_ASAP7_75t_L
Rdriver driven ref_in {200*rscale}
Xrefbuf vdd 0 ref_in ref refbuf
Cretime ref 0 1f                 $ two TSPC D inputs
Clogic ref 0 1f                  $ logic clock input
Croute ref 0 {2f*wire}           $ spine to the flops

* Ring node pair swinging 0 to 0.55 V with 25 ps edges. At tt, ref rises at 0.337n + k*4n.
* edge 1 large negative, edge 2 large positive, edge 3 large negative,
* edge 4 held at +5 mV, edge 5 held at -5 mV (both about 0.275 V),
* edge 6 and 7 ramps crossing 5 ps ahead of ref, first upward then downward
Vringp ringp 0 pwl(0 0 1.337n 0 1.362n 0.55
+ 5.337n 0.55 5.362n 0
+ 9.337n 0 9.362n 0.2775
+ 13.337n 0.2775 13.362n 0.2725
+ 17.337n 0.2725 17.362n 0 20.3195n 0 20.3445n 0.55
+ 24.3195n 0.55 24.3445n 0)
Vringn ringn 0 pwl(0 0.55 1.337n 0.55 1.362n 0
+ 5.337n 0 5.362n 0.55
+ 9.337n 0.55 9.362n 0.2725
+ 13.337n 0.2725 13.362n 0.2775
+ 17.337n 0.2775 17.362n 0.55 20.3195n 0.55 20.3445n 0
+ 24.3195n 0 24.3445n 0.55)

* eight flops as in the TDC, half of them with swapped inputs
X1 vdd 0 ref ringp ringn q1 strongarm
X2 vdd 0 ref ringp ringn q2 strongarm
X3 vdd 0 ref ringp ringn q3 strongarm
X4 vdd 0 ref ringp ringn q4 strongarm
X5 vdd 0 ref ringn ringp q5 strongarm
X6 vdd 0 ref ringn ringp q6 strongarm
X7 vdd 0 ref ringn ringp q7 strongarm
X8 vdd 0 ref ringn ringp q8 strongarm

* logic input and route on each decision
Cq1 q1 0 1f
Cq2 q2 0 1f
Cq3 q3 0 1f
Cq4 q4 0 1f
Cq5 q5 0 1f
Cq6 q6 0 1f
Cq7 q7 0 1f
Cq8 q8 0 1f

.control
tran 0.5p 28.037n 0 1p
let supply = v(vdd)[0]
let lo = 0.1*supply
let mid = 0.5*supply
let hi = 0.9*supply

* ref edges at the flop clocks, and at the kit buffer for comparison
meas tran ref_rise trig v(ref) val=$&lo rise=2 targ v(ref) val=$&hi rise=2
meas tran ref_fall trig v(ref) val=$&hi fall=2 targ v(ref) val=$&lo fall=2
meas tran ref_in_rise trig v(ref_in) val=$&lo rise=2 targ v(ref_in) val=$&hi rise=2

* decisions on edges 2 to 7, read back half a nanosecond later
meas tran tq_large_pos trig v(ref) val=$&mid td=4.1n rise=1 targ v(q1) val=$&mid td=4.1n rise=1
meas tran tq_large_neg trig v(ref) val=$&mid td=8.1n rise=1 targ v(q1) val=$&mid td=8.1n fall=1
meas tran tq_small_pos trig v(ref) val=$&mid td=12.1n rise=1 targ v(q1) val=$&mid td=12.1n rise=1
meas tran tq_small_neg trig v(ref) val=$&mid td=16.1n rise=1 targ v(q1) val=$&mid td=16.1n fall=1
meas tran tq_ramp_pos trig v(ref) val=$&mid td=20.1n rise=1 targ v(q1) val=$&mid td=20.1n rise=1
meas tran tq_ramp_neg trig v(ref) val=$&mid td=24.1n rise=1 targ v(q1) val=$&mid td=24.1n fall=1
meas tran q1_large_pos find v(q1) at=4.84n
meas tran q5_large_pos find v(q5) at=4.84n
meas tran q1_large_neg find v(q1) at=8.84n
meas tran q5_large_neg find v(q5) at=8.84n
meas tran q1_small_pos find v(q1) at=12.84n
meas tran q5_small_pos find v(q5) at=12.84n
meas tran q1_small_neg find v(q1) at=16.84n
meas tran q5_small_neg find v(q5) at=16.84n
meas tran q1_ramp_pos find v(q1) at=20.84n
meas tran q5_ramp_pos find v(q5) at=20.84n
meas tran q1_ramp_neg find v(q1) at=24.84n
meas tran q5_ramp_neg find v(q5) at=24.84n
meas tran tref_ramp when v(ref)=$&mid td=20.1n rise=1
meas tran tcross_ramp when v(ringp)=v(ringn) td=20.1n cross=1

* q1 must follow the sign of ringp-ringn and q5 must be its complement
let right_large = (q1_large_pos gt mid) and (q5_large_pos lt mid) and (q1_large_neg lt mid) and (q5_large_neg gt mid)
let right_small = (q1_small_pos gt mid) and (q5_small_pos lt mid) and (q1_small_neg lt mid) and (q5_small_neg gt mid)
let right_ramp = (q1_ramp_pos gt mid) and (q5_ramp_pos lt mid) and (q1_ramp_neg lt mid) and (q5_ramp_neg gt mid)

let ref_edge_ps = 1e12*max(ref_rise, ref_fall)
let ref_rise_ps = 1e12*ref_rise
let ref_fall_ps = 1e12*ref_fall
let ref_in_rise_ps = 1e12*ref_in_rise
let clk_to_q_large_ps = 1e12*max(tq_large_pos, tq_large_neg)
let clk_to_q_small_ps = 1e12*max(tq_small_pos, tq_small_neg)
let clk_to_q_ramp_ps = 1e12*max(tq_ramp_pos, tq_ramp_neg)
let clk_to_q_large_rise_ps = 1e12*tq_large_pos
let clk_to_q_large_fall_ps = 1e12*tq_large_neg
let clk_to_q_small_rise_ps = 1e12*tq_small_pos
let clk_to_q_small_fall_ps = 1e12*tq_small_neg
let ramp_lead_ps = 1e12*(tref_ramp-tcross_ramp)
* an abort can exit cleanly with the earlier measurements in place
let sim_end_ns = 1e9*time[length(time)-1]

echo "ref_edge_ps = $&ref_edge_ps"
echo "ref_rise_ps = $&ref_rise_ps"
echo "ref_fall_ps = $&ref_fall_ps"
echo "ref_in_rise_ps = $&ref_in_rise_ps"
echo "clk_to_q_large_ps = $&clk_to_q_large_ps"
echo "clk_to_q_small_ps = $&clk_to_q_small_ps"
echo "clk_to_q_ramp_ps = $&clk_to_q_ramp_ps"
echo "clk_to_q_large_rise_ps = $&clk_to_q_large_rise_ps"
echo "clk_to_q_large_fall_ps = $&clk_to_q_large_fall_ps"
echo "clk_to_q_small_rise_ps = $&clk_to_q_small_rise_ps"
echo "clk_to_q_small_fall_ps = $&clk_to_q_small_fall_ps"
echo "ramp_lead_ps = $&ramp_lead_ps"
echo "q_right_large = $&right_large"
echo "q_right_small = $&right_small"
echo "q_right_ramp = $&right_ramp"
echo "sim_end_ns = $&sim_end_ns"
.endc
.end
