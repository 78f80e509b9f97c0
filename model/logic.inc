* Atarin loop logic in d_cosim, with a kit buffer on every control line
*
* The run folder holds atarin_cosim.so (a link to build/logic/atarin_cosim.so) and
* logic_regs.vec, and the deck gives .param vdd and BUFx2_ASAP7_75t_L. Each reference
* cycle appends one line to logic_trace.csv there.
*
* logic_regs.vec is a d_source file, one line per change: time, then rst_n, reg_write,
* reg_address[2:0] and reg_data[7:0] as 0s or 1s, buses MSB first. A register is written on
* the rising edge of reg_write, before the first ref edge. rst_n must be 1 at time 0 and fall
* later, because the two-state model sees no reset edge otherwise. The first change must come
* at 0.2 ns or later, because d_source queues every line 0.1 ns early and stalls on one it
* cannot queue after time 0.
*   address 0  bits 1:0 mode (0 idle, 1 track), bit 2 park,
*              bits 7:3 phase step added to R at track start (signed, TDC LSB)
*   address 1  coarse preset           address 2  fine preset
*   address 3  integral preset 7:0     address 4  integral preset 13:8 (4.10 code)
*   address 5  alpha (2^-6 code per half LSB)
*   address 6  rho (2^-10 code per half LSB)
*   address 7  fcw, 12 to 16

.subckt logic_cosim vdl vss ref tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7
+ cnt2_0 cnt2_1 cnt2_2 cnt2_3 cnt2_4 cnt6_0 cnt6_1 cnt6_2 cnt6_3 cnt6_4
+ park c0 c1 c2 c3 f0 f1 f2 f3 f4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14

* Input bridges at vdd/2
Ainput [%vd(ref vss) %vd(tdc0 vss) %vd(tdc1 vss) %vd(tdc2 vss) %vd(tdc3 vss)
+ %vd(tdc4 vss) %vd(tdc5 vss) %vd(tdc6 vss) %vd(tdc7 vss)
+ %vd(cnt2_0 vss) %vd(cnt2_1 vss) %vd(cnt2_2 vss) %vd(cnt2_3 vss) %vd(cnt2_4 vss)
+ %vd(cnt6_0 vss) %vd(cnt6_1 vss) %vd(cnt6_2 vss) %vd(cnt6_3 vss) %vd(cnt6_4 vss)]
+ [dref dtdc0 dtdc1 dtdc2 dtdc3 dtdc4 dtdc5 dtdc6 dtdc7
+ dcnt2_0 dcnt2_1 dcnt2_2 dcnt2_3 dcnt2_4 dcnt6_0 dcnt6_1 dcnt6_2 dcnt6_3 dcnt6_4] logic_adc
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Register writes
Aregisters [rst_n write a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0] logic_regs
.model logic_regs d_source input_file="logic_regs.vec"

* Logic
Alogic [dref dtdc0 dtdc1 dtdc2 dtdc3 dtdc4 dtdc5 dtdc6 dtdc7
+ dcnt2_0 dcnt2_1 dcnt2_2 dcnt2_3 dcnt2_4 dcnt6_0 dcnt6_1 dcnt6_2 dcnt6_3 dcnt6_4
+ rst_n write a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0]
+ [dpark dc0 dc1 dc2 dc3 df0 df1 df2 df3 df4
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14] logic_model
.model logic_model d_cosim simulation="./atarin_cosim.so" delay=1p

* Output bridges into the buffer inputs
Aoutput [dpark dc0 dc1 dc2 dc3 df0 df1 df2 df3 df4
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14]
+ [%vd(park_in vss) %vd(c0_in vss) %vd(c1_in vss) %vd(c2_in vss) %vd(c3_in vss)
+ %vd(f0_in vss) %vd(f1_in vss) %vd(f2_in vss) %vd(f3_in vss) %vd(f4_in vss)
+ %vd(t0_in vss) %vd(t1_in vss) %vd(t2_in vss) %vd(t3_in vss) %vd(t4_in vss)
+ %vd(t5_in vss) %vd(t6_in vss) %vd(t7_in vss) %vd(t8_in vss) %vd(t9_in vss)
+ %vd(t10_in vss) %vd(t11_in vss) %vd(t12_in vss) %vd(t13_in vss) %vd(t14_in vss)] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1p t_fall=1p

* Line drivers
Xpark vss vdl park_in park BUFx2_ASAP7_75t_L
Xc0 vss vdl c0_in c0 BUFx2_ASAP7_75t_L
Xc1 vss vdl c1_in c1 BUFx2_ASAP7_75t_L
Xc2 vss vdl c2_in c2 BUFx2_ASAP7_75t_L
Xc3 vss vdl c3_in c3 BUFx2_ASAP7_75t_L
Xf0 vss vdl f0_in f0 BUFx2_ASAP7_75t_L
Xf1 vss vdl f1_in f1 BUFx2_ASAP7_75t_L
Xf2 vss vdl f2_in f2 BUFx2_ASAP7_75t_L
Xf3 vss vdl f3_in f3 BUFx2_ASAP7_75t_L
Xf4 vss vdl f4_in f4 BUFx2_ASAP7_75t_L
Xt0 vss vdl t0_in t0 BUFx2_ASAP7_75t_L
Xt1 vss vdl t1_in t1 BUFx2_ASAP7_75t_L
Xt2 vss vdl t2_in t2 BUFx2_ASAP7_75t_L
Xt3 vss vdl t3_in t3 BUFx2_ASAP7_75t_L
Xt4 vss vdl t4_in t4 BUFx2_ASAP7_75t_L
Xt5 vss vdl t5_in t5 BUFx2_ASAP7_75t_L
Xt6 vss vdl t6_in t6 BUFx2_ASAP7_75t_L
Xt7 vss vdl t7_in t7 BUFx2_ASAP7_75t_L
Xt8 vss vdl t8_in t8 BUFx2_ASAP7_75t_L
Xt9 vss vdl t9_in t9 BUFx2_ASAP7_75t_L
Xt10 vss vdl t10_in t10 BUFx2_ASAP7_75t_L
Xt11 vss vdl t11_in t11 BUFx2_ASAP7_75t_L
Xt12 vss vdl t12_in t12 BUFx2_ASAP7_75t_L
Xt13 vss vdl t13_in t13 BUFx2_ASAP7_75t_L
Xt14 vss vdl t14_in t14 BUFx2_ASAP7_75t_L

.ends logic_cosim
