Atarin dither delay: delay per code, bit weights, linearity, edge and power with the TDC and retime load
* signoff.inc holds the corner (models, .temp, vdd, rscale, cscale, wire), the cells refbuf,
* strongarm, retime and ref_dither, and BUFx2_ASAP7_75t_L.
.include signoff.inc
.option method=trap
* 10 G on every node, because the ff operating point at -10 C has failed without it
.option rshunt=1e10

Vsupply vdd 0 {vdd}
Vdither vdl 0 {vdd}

* reference from a kit buffer through 200 ohm, rising at 0.3 ns + k x 4 ns
Vsource source 0 pulse(0 {vdd} 0.3n 20p 20p 1.98n 4n)
Xdriver 0 vdd source driven BUFx2_ASAP7_75t_L
Rdriver driven ref_in {200*rscale}
Xrefbuf vdd 0 ref_in ref refbuf
Clogic ref 0 1f                  $ logic clock input

Xdut vdl 0 ref out d0 d1 d2 d3 d4 d5 ref_dither
Croute out 0 {2f*wire}           $ route to the flops

* Codes as the logic writes them, 40 ps after each source edge through a kit buffer, so they
* reach d0..d5 while the delayed edge is still in flight. Edges 2 to 16 see codes
* 31 1 0 2 4 8 16 32 63 62 0 62 30 33 31. Edge 2 follows the code the latches woke with.
* Code 0 comes once after 1 and once after 62, and code 62 once after 63 and once after 0.
Vcode0 code0 0 pwl(0n {vdd} 8.340n {vdd} 8.355n 0 32.340n 0 32.355n {vdd} 36.340n {vdd} 36.355n 0
+ 52.340n 0 52.355n {vdd})
Vcode1 code1 0 pwl(0n {vdd} 4.340n {vdd} 4.355n 0 12.340n 0 12.355n {vdd} 16.340n {vdd} 16.355n 0
+ 32.340n 0 32.355n {vdd} 40.340n {vdd} 40.355n 0 44.340n 0 44.355n {vdd} 52.340n {vdd} 52.355n 0
+ 56.340n 0 56.355n {vdd})
Vcode2 code2 0 pwl(0n {vdd} 4.340n {vdd} 4.355n 0 16.340n 0 16.355n {vdd} 20.340n {vdd} 20.355n 0
+ 32.340n 0 32.355n {vdd} 40.340n {vdd} 40.355n 0 44.340n 0 44.355n {vdd} 52.340n {vdd} 52.355n 0
+ 56.340n 0 56.355n {vdd})
Vcode3 code3 0 pwl(0n {vdd} 4.340n {vdd} 4.355n 0 20.340n 0 20.355n {vdd} 24.340n {vdd} 24.355n 0
+ 32.340n 0 32.355n {vdd} 40.340n {vdd} 40.355n 0 44.340n 0 44.355n {vdd} 52.340n {vdd} 52.355n 0
+ 56.340n 0 56.355n {vdd})
Vcode4 code4 0 pwl(0n {vdd} 4.340n {vdd} 4.355n 0 24.340n 0 24.355n {vdd} 28.340n {vdd} 28.355n 0
+ 32.340n 0 32.355n {vdd} 40.340n {vdd} 40.355n 0 44.340n 0 44.355n {vdd} 52.340n {vdd} 52.355n 0
+ 56.340n 0 56.355n {vdd})
Vcode5 code5 0 pwl(0n 0 28.340n 0 28.355n {vdd} 40.340n {vdd} 40.355n 0 44.340n 0 44.355n {vdd}
+ 48.340n {vdd} 48.355n 0 52.340n 0 52.355n {vdd} 56.340n {vdd} 56.355n 0)
Xline0 0 vdd code0 d0 BUFx2_ASAP7_75t_L
Xline1 0 vdd code1 d1 BUFx2_ASAP7_75t_L
Xline2 0 vdd code2 d2 BUFx2_ASAP7_75t_L
Xline3 0 vdd code3 d3 BUFx2_ASAP7_75t_L
Xline4 0 vdd code4 d4 BUFx2_ASAP7_75t_L
Xline5 0 vdd code5 d5 BUFx2_ASAP7_75t_L
Cline0 d0 0 {1f*wire}
Cline1 d1 0 {1f*wire}
Cline2 d2 0 {1f*wire}
Cline3 d3 0 {1f*wire}
Cline4 d4 0 {1f*wire}
Cline5 d5 0 {1f*wire}

* ring node pair at 4 GHz, 0 to 0.4 V, with a ring node's drive
Vringa sringa 0 pulse(0 0.4 0.1n 20p 20p 105p 250p)
Vringb sringb 0 pulse(0.4 0 0.1n 20p 20p 105p 250p)
Rringa sringa ringa 1k
Rringb sringb ringb 1k
Cringa ringa 0 4f
Cringb ringb 0 4f

* load: eight StrongARM flops as in the TDC and the two retime syncs
Xsa0 vdd 0 out ringa ringb q0 strongarm
Xsa1 vdd 0 out ringa ringb q1 strongarm
Xsa2 vdd 0 out ringa ringb q2 strongarm
Xsa3 vdd 0 out ringa ringb q3 strongarm
Xsa4 vdd 0 out ringb ringa q4 strongarm
Xsa5 vdd 0 out ringb ringa q5 strongarm
Xsa6 vdd 0 out ringb ringa q6 strongarm
Xsa7 vdd 0 out ringb ringa q7 strongarm
Xrestorer vdd 0 ringa ringb ra rb retime_restorer
Xsync2 vdd 0 ra out cp2 cn2 retime_sync
Xsync6 vdd 0 rb out cp6 cn6 retime_sync
Cq0 q0 0 1f
Cq1 q1 0 1f
Cq2 q2 0 1f
Cq3 q3 0 1f
Cq4 q4 0 1f
Cq5 q5 0 1f
Cq6 q6 0 1f
Cq7 q7 0 1f
Ccp2 cp2 0 2f
Ccn2 cn2 0 2f
Ccp6 cp6 0 2f
Ccn6 cn6 0 2f

.control
save vdd ref out xdut.ramp vdither#branch vsupply#branch
tran 0.5p 61.5n 0 1p
let supply = v(vdd)[0]
let mid = 0.5*supply
let lo = 0.1*supply
let hi = 0.9*supply

* Every result starts at -1 and every meas result is preset to -1 before the meas, because a
* failed meas leaves the previous value in place without an error.
let delay = vector(17)*0-1
let rise = vector(17)*0-1
let fall = vector(17)*0-1
let low = vector(17)*0-1
let bump = vector(17)*0-10
let droop = vector(17)*0-10
let energy = vector(17)*0

* delay and rising edge of edges 2 to 16
let k = 2
while k le 16
  let tin = -1
  let tout = -2
  let trise = -1
  meas tran tin when v(ref)=$&mid rise=$&k
  meas tran tout when v(out)=$&mid rise=$&k
  meas tran trise trig v(out) val=$&lo rise=$&k targ v(out) val=$&hi rise=$&k
  let delay[$&k] = tout-tin
  let rise[$&k] = trise
  let k = k+1
end

* falling edge, low phase and quiet ramp while the switches move, edges 2 to 15
let k = 2
while k le 15
  let tin = -1
  let tout = -2
  let tfall = -1
  let tdown = 1
  let tup = 0
  meas tran tin when v(ref)=$&mid rise=$&k
  meas tran tout when v(out)=$&mid rise=$&k
  let next = k+1
  meas tran tfall trig v(out) val=$&hi fall=$&k targ v(out) val=$&lo fall=$&k
  meas tran tdown when v(out)=$&mid fall=$&k
  meas tran tup when v(out)=$&mid rise=$&next
  let fall[$&k] = tfall
  let low[$&k] = tup-tdown
  * the switches move while out is high: the ramp must not rise again, nor out dip
  let from = tout
  let to = tin+1.9n
  let ramp_start = 10
  let ramp_top = -10
  let out_bottom = 10
  meas tran ramp_start find v(xdut.ramp) at=$&from
  meas tran ramp_top max v(xdut.ramp) from=$&from to=$&to
  let settled = tout+30p
  meas tran out_bottom min v(out) from=$&settled to=$&to
  let bump[$&k] = ramp_top-ramp_start
  let droop[$&k] = supply-out_bottom
  let k = k+1
end

* supply charge per cycle; the cycle from 1 ns after edge k-1 to 1 ns after edge k charges the
* ramp with the code of edge k
let k = 3
while k le 16
  let before = k-1
  let tstart = -1
  let tend = -1
  let current = 1
  meas tran tstart when v(ref)=$&mid rise=$&before
  meas tran tend when v(ref)=$&mid rise=$&k
  let from = tstart+1n
  let to = tend+1n
  meas tran current avg i(vdither) from=$&from to=$&to
  let energy[$&k] = -current*supply*(to-from)
  let k = k+1
end

* codes and the edges that carry them, each after a neighbouring or a nearby code where one
* is in the sequence
let code = vector(12)
let edge = vector(12)
let code[0] = 0
let edge[0] = 4
let code[1] = 1
let edge[1] = 3
let code[2] = 2
let edge[2] = 5
let code[3] = 4
let edge[3] = 6
let code[4] = 8
let edge[4] = 7
let code[5] = 16
let edge[5] = 8
let code[6] = 30
let edge[6] = 14
let code[7] = 31
let edge[7] = 16
let code[8] = 32
let edge[8] = 9
let code[9] = 33
let edge[9] = 15
let code[10] = 62
let edge[10] = 11
let code[11] = 63
let edge[11] = 10
let perc = vector(12)
let n = 0
while n le 11
  let e = edge[$&n]
  let perc[$&n] = delay[$&e]
  let n = n+1
end

* bit weights from code 0 after code 1
let weight = vector(6)
let weight[0] = delay[3]-delay[4]
let weight[1] = delay[5]-delay[4]
let weight[2] = delay[6]-delay[4]
let weight[3] = delay[7]-delay[4]
let weight[4] = delay[8]-delay[4]
let weight[5] = delay[9]-delay[4]

* straight line through the twelve codes by least squares
let centred = code-mean(code)
let slope = mean(centred*(perc-mean(perc)))/mean(centred*centred)
let inl = perc-mean(perc)-slope*centred

* the same code after a large jump and after a neighbour: 0 after 62 and 1, 62 after 0 and 63
let history_low = abs(delay[12]-delay[4])
let history_high = abs(delay[13]-delay[11])

let sim_end_ns = 1e9*time[length(time)-1]
* every edge measured, each delay under 1 ns, so out made no extra edge
let delays_ok = (vecmin(delay[2,16]) gt 0) and (vecmax(delay[2,16]) lt 1e-9) and (sim_end_ns gt 61.4)
let rise_ok = (vecmin(rise[2,16]) gt 0) and (vecmin(fall[2,15]) gt 0)
let low_ok = vecmin(low[2,15]) gt 0
let quiet_ok = (vecmin(bump[2,15]) gt -0.5) and (vecmin(droop[2,15]) gt -0.5)
let power_ok = vecmin(energy[3,16]) gt 0
let edges_ok = delays_ok and rise_ok and low_ok and quiet_ok and power_ok

if delays_ok
  let n = 0
  while n le 11
    let value = 1e12*perc[$&n]
    let c = code[$&n]
    set name = "$&c"
    echo "delay_code{$name}_ps = $&value"
    let n = n+1
  end
  let n = 0
  while n le 5
    let value = 1e12*weight[$&n]/(2^n)
    set name = "$&n"
    echo "step_bit{$name}_ps = $&value"
    let n = n+1
  end
  let value = 1e12*(delay[11]-delay[4])
  echo "range_ps = $&value"
  let value = 1e12*(delay[10]-delay[4])
  echo "range_code63_ps = $&value"
  let value = 1e12*(delay[9]-delay[16])
  echo "step_31_32_ps = $&value"
  let value = 1e12*slope
  echo "step_fit_ps = $&value"
  let value = 1e12*vecmax(abs(inl))
  echo "inl_max_ps = $&value"
  let value = vecmax(abs(inl))/slope
  echo "inl_max_steps = $&value"
  let value = 1e12*history_low
  echo "history_code0_ps = $&value"
  let value = 1e12*history_high
  echo "history_code62_ps = $&value"
else
  echo "delays = failed"
end
if rise_ok
  let value = 1e12*vecmax(rise[3,16])
  echo "edge_rise_ps = $&value"
  let value = 1e12*vecmax(fall[3,15])
  echo "edge_fall_ps = $&value"
  let value = 1e12*max(vecmax(rise[3,16]), vecmax(fall[3,15]))
  echo "edge_ps = $&value"
else
  echo "edge_ps = failed"
end
if low_ok
  let value = 1e9*vecmin(low[2,15])
  echo "low_min_ns = $&value"
else
  echo "low_min_ns = failed"
end
if quiet_ok
  let value = 1e3*vecmax(bump[2,15])
  echo "ramp_rise_mv = $&value"
  let value = 1e3*vecmax(droop[2,15])
  echo "out_droop_mv = $&value"
else
  echo "ramp_rise_mv = failed"
end
if power_ok
  * a cycle is 4 ns
  let value = 1e6*0.5*(energy[4]+energy[12])/4n
  echo "power_code0_uw = $&value"
  let value = 1e6*energy[16]/4n
  echo "power_code31_uw = $&value"
  let value = 1e6*0.5*(energy[11]+energy[13])/4n
  echo "power_code62_uw = $&value"
else
  echo "power_uw = failed"
end
echo "edges_ok = $&edges_ok"
echo "sim_end_ns = $&sim_end_ns"
.endc
.end
