* Atarin loop logic in d_cosim, with a kit buffer on every control line
*
* The run folder holds atarin_cosim.so (a link to build/logic/atarin_cosim.so) and
* logic_regs.vec, and the deck gives .param vdd and BUFx2_ASAP7_75t_L. Each reference
* cycle appends one line to logic_trace.csv there.
*
* logic_regs.vec is a d_source file, one line per change: time, then rst_n, reg_write,
* reg_address[4:0] and reg_data[7:0] as 0s or 1s, buses MSB first. A register is written on
* the rising edge of reg_write, at any time. rst_n must be 1 at time 0 and fall later, because
* the two-state model sees no reset edge otherwise. The first change must come at 0.2 ns or
* later, because d_source queues every line 0.1 ns early and stalls on one it cannot queue
* after time 0. After reset the logic runs its whole start-up by itself.
*
* Registers (write)
*   0   bit 0 standby, bit 1 dither off, bit 2 preset start (a rise starts the PI from presets;
*       set before the first ref edge, the ring runs at the preset codes from edge 2 and the PI
*       from edge 6)
*   1   coarse preset            2   fine preset
*   3   integral preset 7:0      4   integral preset 13:8 (code with 10 fraction bits)
*   5   K preset (LSB gained in 32 cycles at therm 15 against therm 0, K in MHz x 15.36)
*   6   F preset (LSB gained in 64 cycles by one fine code, F in MHz x 2.048)
*   7   nominal dither step in 1/32 ps, default 87 (2.72 ps), the start of the step estimate
*   8   alpha preset 7:0         9   alpha preset 11:8 (2^-8 code per LSB, 11241/K rounded)
*   10  rho preset 7:0           11  rho preset 12:8 (2^-14 code per LSB, 16454/K rounded)
*   31  FCW port of the wrapper, 0 to 31 (12 to 16 legal)
* Registers (read)
*   16  status: bit 0 fcw_error, 1 tdc_fault, 2 lock, 3 lol, 4 cal_fail, 5 calibrated
*   17  state      18  FCW in use      19  coarse      20  fine      21  therm code
*   22  K measured 23  F measured      24, 25  integral (10 fraction bits)
*   26  dither step estimate in 1/32 ps (255 when beyond)
*
* logic_trace.csv, one line per reference edge (line n holds the reading of ref edge n+1,
* edge 0 at the first ref rise), then the state and codes after the logic took that reading:
*   cycle, state, lock, lol, cal_fail, calibrated, fcw_error, fcw (in use), park,
*   dco_phase and ref_phase (0 to 255 LSB, LSB = DCO period / 8), error_q8 (R - D - 1/2 plus
*   the estimated dither delay, LSB x 256), dither (code 0 to 62 applied at that edge, 31 the
*   middle), step_q16 (dither step estimate used on that edge, LSB per code x 65536),
*   integral_q16 (code x 65536), therm (code 0 to 15), fine, coarse, k_sum and f_sum (as
*   registers 22, 23)
*
* States: 0 reset, 1 settle, 2 coarse search, 3 fine search, 4 K, 5 F, 6 gains, 7 align,
* 8 track, 9 standby, 10 wake wait, 11 wake measure, 12 wake check, 13 fail, 14 preset, 15 start

.subckt logic_cosim vdl vss ref tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7
+ cnt2_0 cnt2_1 cnt2_2 cnt2_3 cnt2_4 cnt6_0 cnt6_1 cnt6_2 cnt6_3 cnt6_4
+ park c0 c1 c2 c3 f0 f1 f2 f3 f4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ d0 d1 d2 d3 d4 d5

* Input bridges at vdd/2
Ainput [%vd(ref vss) %vd(tdc0 vss) %vd(tdc1 vss) %vd(tdc2 vss) %vd(tdc3 vss)
+ %vd(tdc4 vss) %vd(tdc5 vss) %vd(tdc6 vss) %vd(tdc7 vss)
+ %vd(cnt2_0 vss) %vd(cnt2_1 vss) %vd(cnt2_2 vss) %vd(cnt2_3 vss) %vd(cnt2_4 vss)
+ %vd(cnt6_0 vss) %vd(cnt6_1 vss) %vd(cnt6_2 vss) %vd(cnt6_3 vss) %vd(cnt6_4 vss)]
+ [dref dtdc0 dtdc1 dtdc2 dtdc3 dtdc4 dtdc5 dtdc6 dtdc7
+ dcnt2_0 dcnt2_1 dcnt2_2 dcnt2_3 dcnt2_4 dcnt6_0 dcnt6_1 dcnt6_2 dcnt6_3 dcnt6_4] logic_adc
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Register writes
Aregisters [rst_n write ra4 ra3 ra2 ra1 ra0 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0] logic_regs
.model logic_regs d_source input_file="logic_regs.vec"

* Logic, register vector first (see atarin_cosim.sv)
Alogic [rst_n write ra4 ra3 ra2 ra1 ra0 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0
+ dref dtdc0 dtdc1 dtdc2 dtdc3 dtdc4 dtdc5 dtdc6 dtdc7
+ dcnt2_0 dcnt2_1 dcnt2_2 dcnt2_3 dcnt2_4 dcnt6_0 dcnt6_1 dcnt6_2 dcnt6_3 dcnt6_4]
+ [dpark dc0 dc1 dc2 dc3 df0 df1 df2 df3 df4
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dd0 dd1 dd2 dd3 dd4 dd5]
+ logic_model
.model logic_model d_cosim simulation="./atarin_cosim.so" delay=1p

* Output bridges into the buffer inputs
Aoutput [dpark dc0 dc1 dc2 dc3 df0 df1 df2 df3 df4
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dd0 dd1 dd2 dd3 dd4 dd5]
+ [%vd(park_in vss) %vd(c0_in vss) %vd(c1_in vss) %vd(c2_in vss) %vd(c3_in vss)
+ %vd(f0_in vss) %vd(f1_in vss) %vd(f2_in vss) %vd(f3_in vss) %vd(f4_in vss)
+ %vd(t0_in vss) %vd(t1_in vss) %vd(t2_in vss) %vd(t3_in vss) %vd(t4_in vss)
+ %vd(t5_in vss) %vd(t6_in vss) %vd(t7_in vss) %vd(t8_in vss) %vd(t9_in vss)
+ %vd(t10_in vss) %vd(t11_in vss) %vd(t12_in vss) %vd(t13_in vss) %vd(t14_in vss)
+ %vd(d0_in vss) %vd(d1_in vss) %vd(d2_in vss) %vd(d3_in vss) %vd(d4_in vss)
+ %vd(d5_in vss)] logic_dac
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
Xd0 vss vdl d0_in d0 BUFx2_ASAP7_75t_L
Xd1 vss vdl d1_in d1 BUFx2_ASAP7_75t_L
Xd2 vss vdl d2_in d2 BUFx2_ASAP7_75t_L
Xd3 vss vdl d3_in d3 BUFx2_ASAP7_75t_L
Xd4 vss vdl d4_in d4 BUFx2_ASAP7_75t_L
Xd5 vss vdl d5_in d5 BUFx2_ASAP7_75t_L

.ends logic_cosim
