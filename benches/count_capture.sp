Counter and retime count capture
* corner header and the counter and retime cells, written by make count-capture
.include signoff.inc
.option method=trap

.param freq=4e9 period={1/freq} edge=20p start=100p
.param refedge=8p
* window mode puts every ref edge mid-period and moves p2 and p6 together by shift
.param window=0 shift=0 reflow={2n-1.5n*window}

* supply ramp from all nodes at 0, because the dynamic nodes have no DC solution
Vsupply vdd 0 PWL(0 0 50p {vdd})

* ring phases, ideal stimulus with a ring node's drive and load
Vp0 s0 0 PULSE(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vp4 s4 0 PULSE({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
Vp2 s2 0 PULSE(0 {vdd} {start+period/4+shift} {edge} {edge} {period/2-edge} {period})
Vp6 s6 0 PULSE(0 {vdd} {start+3*period/4+shift} {edge} {edge} {period/2-edge} {period})
Rp0 s0 p0 1k
Rp4 s4 p4 1k
Rp2 s2 p2 1k
Rp6 s6 p6 1k
Cp0 p0 0 4f
Cp4 p4 0 4f
Cp2 p2 0 4f
Cp6 p6 0 4f

* ref rises at phase(k) of a period after a p0 edge. Edges are 4 ns plus three periods apart,
* so the count steps by an odd number and every bit is captured both ways.
.param ph1={0.03+window*(0.5-0.03)} ph2={0.12+window*(0.5-0.12)} ph3={0.20+window*(0.5-0.20)} ph4={0.245+window*(0.5-0.245)}
.param ph5={0.255+window*(0.5-0.255)} ph6={0.33+window*(0.5-0.33)} ph7={0.45+window*(0.5-0.45)} ph8={0.58+window*(0.5-0.58)}
.param ph9={0.70+window*(0.5-0.70)} ph10={0.745+window*(0.5-0.745)} ph11={0.755+window*(0.5-0.755)} ph12={0.83+window*(0.5-0.83)} ph13={0.97+window*(0.5-0.97)}
.param r0={start+edge/2-refedge/2+4n-3n*window} spacing={4n+3*period-3n*window}
.param r1={r0+ph1*period} r2={r0+spacing+ph2*period} r3={r0+2*spacing+ph3*period}
.param r4={r0+3*spacing+ph4*period} r5={r0+4*spacing+ph5*period} r6={r0+5*spacing+ph6*period}
.param r7={r0+6*spacing+ph7*period} r8={r0+7*spacing+ph8*period} r9={r0+8*spacing+ph9*period}
.param r10={r0+9*spacing+ph10*period} r11={r0+10*spacing+ph11*period}
.param r12={r0+11*spacing+ph12*period} r13={r0+12*spacing+ph13*period}
Vref sref 0 PWL(0 0
+ {r1} 0 {r1+refedge} {vdd} {r1+reflow} {vdd} {r1+reflow+refedge} 0
+ {r2} 0 {r2+refedge} {vdd} {r2+reflow} {vdd} {r2+reflow+refedge} 0
+ {r3} 0 {r3+refedge} {vdd} {r3+reflow} {vdd} {r3+reflow+refedge} 0
+ {r4} 0 {r4+refedge} {vdd} {r4+reflow} {vdd} {r4+reflow+refedge} 0
+ {r5} 0 {r5+refedge} {vdd} {r5+reflow} {vdd} {r5+reflow+refedge} 0
+ {r6} 0 {r6+refedge} {vdd} {r6+reflow} {vdd} {r6+reflow+refedge} 0
+ {r7} 0 {r7+refedge} {vdd} {r7+reflow} {vdd} {r7+reflow+refedge} 0
+ {r8} 0 {r8+refedge} {vdd} {r8+reflow} {vdd} {r8+reflow+refedge} 0
+ {r9} 0 {r9+refedge} {vdd} {r9+reflow} {vdd} {r9+reflow+refedge} 0
+ {r10} 0 {r10+refedge} {vdd} {r10+reflow} {vdd} {r10+reflow+refedge} 0
+ {r11} 0 {r11+refedge} {vdd} {r11+reflow} {vdd} {r11+reflow+refedge} 0
+ {r12} 0 {r12+refedge} {vdd} {r12+reflow} {vdd} {r12+reflow+refedge} 0
+ {r13} 0 {r13+refedge} {vdd} {r13+reflow} {vdd} {r13+reflow+refedge} 0)
Rref sref ref 100
Cref ref 0 2f

Xcounter vdd 0 p0 p4 q0 q1 q2 q3 q4 counter
Xretime vdd 0 ref p2 p6 q0 q1 q2 q3 q4 m0 m1 m2 m3 m4 n0 n1 n2 n3 n4 retime
* logic input load
Cm0 m0 0 1f
Cm1 m1 0 1f
Cm2 m2 0 1f
Cm3 m3 0 1f
Cm4 m4 0 1f
Cn0 n0 0 1f
Cn1 n1 0 1f
Cn2 n2 0 1f
Cn3 n3 0 1f
Cn4 n4 0 1f

* readout only, no load on the circuit
Bcount count 0 V={u(v(q0)-vdd/2)+2*u(v(q1)-vdd/2)+4*u(v(q2)-vdd/2)+8*u(v(q3)-vdd/2)+16*u(v(q4)-vdd/2)}
Bcnt2 cnt2 0 V={u(v(m0)-vdd/2)+2*u(v(m1)-vdd/2)+4*u(v(m2)-vdd/2)+8*u(v(m3)-vdd/2)+16*u(v(m4)-vdd/2)}
Bcnt6 cnt6 0 V={u(v(n0)-vdd/2)+2*u(v(n1)-vdd/2)+4*u(v(n2)-vdd/2)+8*u(v(n3)-vdd/2)+16*u(v(n4)-vdd/2)}
* one while any count bit is between 10 and 90 percent of the supply (moving) or between 40 and 60 (crossing)
Bmoving moving 0 V={1-(1-u(v(q0)-0.1*vdd)*u(0.9*vdd-v(q0)))*(1-u(v(q1)-0.1*vdd)*u(0.9*vdd-v(q1)))*(1-u(v(q2)-0.1*vdd)*u(0.9*vdd-v(q2)))*(1-u(v(q3)-0.1*vdd)*u(0.9*vdd-v(q3)))*(1-u(v(q4)-0.1*vdd)*u(0.9*vdd-v(q4)))}
Bcrossing crossing 0 V={1-(1-u(v(q0)-0.4*vdd)*u(0.6*vdd-v(q0)))*(1-u(v(q1)-0.4*vdd)*u(0.6*vdd-v(q1)))*(1-u(v(q2)-0.4*vdd)*u(0.6*vdd-v(q2)))*(1-u(v(q3)-0.4*vdd)*u(0.6*vdd-v(q3)))*(1-u(v(q4)-0.4*vdd)*u(0.6*vdd-v(q4)))}

.control
save p0 p2 p6 ref q0 q1 q2 q3 q4 count cnt2 cnt6 moving crossing vdd xretime.cp2 xretime.cp6 vsupply#branch
foreach f 4e9 5e9
  alterparam freq=$f
  reset
  tran 1p 66n 0 1p uic
  let tlast = time[length(time)-1]
  if tlast lt 65.9e-9
    echo "simulation stopped early at $&tlast"
  end
  let period = 1/$f
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  * p0 stands for a ring node, sliced at the middle of its own swing
  meas tran p0high max v(p0) from=1n to=60n
  meas tran p0low min v(p0) from=1n to=60n
  let ringhalf = (p0high+p0low)/2
  meas tran current avg i(vsupply) from=5n to=60n

  * count and settle over 40 p0 edges, after the power-up cycles
  let settle = 0
  let errors = 0
  let n = 5
  meas tran edge when v(p0)=$&ringhalf rise=4
  let middle = edge+period/2
  meas tran previous find v(count) at=$&middle
  while n lt 45
    meas tran edge when v(p0)=$&ringhalf rise=$&n
    let window = edge+0.9*period
    let settled = edge
    meas tran settled when v(moving)=0.5 fall=last from=$&edge to=$&window
    if settled-edge gt settle
      let settle = settled-edge
    end
    let middle = edge+period/2
    meas tran value find v(count) at=$&middle
    let expected = previous+1-32*floor((previous+1)/32)
    if abs(value-expected) gt 0.5
      let errors = errors+1
    end
    let previous = value
    let n = n+1
  end

  * captures, decoded as the logic decodes them
  meas tran first when v(p0)=$&ringhalf rise=1
  let failures = 0
  let direct2 = 0
  let direct6 = 0
  let setup2 = 1
  let hold6 = 1
  let stable2 = 1
  let stable6 = 1
  let k = 1
  while k lt 14
    meas tran refedge when v(ref)=$&half rise=$&k
    let index = floor((refedge-first)/period)
    let p0edge = first+index*period
    let phase = refedge-p0edge
    let octant = floor(8*phase/period)
    let middle = p0edge+period/2
    meas tran made find v(count) at=$&middle
    let readout = refedge+1.99e-9
    meas tran c2 find v(cnt2) at=$&readout
    meas tran c6 find v(cnt6) at=$&readout
    if octant lt 4
      let decoded = c6
    else
      let decoded = c2-1+32*(c2 lt 0.5)
    end
    if abs(decoded-made) gt 0.5
      let failures = failures+1
    end
    let expect2 = made+(octant ge 2)
    let expect2 = expect2-32*(expect2 gt 31.5)
    let expect6 = made+(octant ge 6)
    let expect6 = expect6-32*(expect6 gt 31.5)

    * direct checks and margins, away from each sampling edge
    if abs(phase-period/4) gt period/8
      if abs(c2-expect2) gt 0.5
        let direct2 = direct2+1
      end
      meas tran clock2 when v(xretime.cp2)=$&half rise=1 from=$&refedge
      let before = clock2-period/2
      let quiet = before
      let crossed = before
      meas tran quiet when v(moving)=0.5 fall=last from=$&before to=$&clock2
      meas tran crossed when v(crossing)=0.5 fall=last from=$&before to=$&clock2
      if clock2-crossed lt setup2
        let setup2 = clock2-crossed
      end
      if clock2-quiet lt stable2
        let stable2 = clock2-quiet
      end
    end
    if abs(phase-3*period/4) gt period/8
      if abs(c6-expect6) gt 0.5
        let direct6 = direct6+1
      end
      meas tran clock6 when v(xretime.cp6)=$&half rise=1 from=$&refedge
      meas tran busy when v(moving)=0.5 rise=1 from=$&clock6
      meas tran moved when v(crossing)=0.5 rise=1 from=$&clock6
      if moved-clock6 lt hold6
        let hold6 = moved-clock6
      end
      if busy-clock6 lt stable6
        let stable6 = busy-clock6
      end
    end
    let value = phase*1e12
    echo "ref $&k phase_ps $&value octant $&octant count $&made cnt2 $&c2 cnt6 $&c6"
    let k = k+1
  end

  let value = $f/1e9
  echo "frequency_ghz = $&value"
  let value = settle*1e12
  echo "counter_settle_ps = $&value"
  let value = -current*supply*1e6
  echo "counter_retime_power_uw = $&value"
  let value = (errors lt 0.5)
  echo "count_ok = $&value"
  let value = (failures lt 0.5)
  echo "capture_ok = $&value"
  echo "cnt2_direct_errors = $&direct2"
  echo "cnt6_direct_errors = $&direct6"
  let value = setup2*1e12
  echo "cnt2_setup_margin_ps = $&value"
  let value = hold6*1e12
  echo "cnt6_hold_margin_ps = $&value"
  let value = stable2*1e12
  echo "cnt2_settled_margin_ps = $&value"
  let value = stable6*1e12
  echo "cnt6_settled_margin_ps = $&value"
end

* capture window at 4 GHz, by bisection: the largest p2 advance that cnt2 survives (setup)
* and the largest p6 delay that cnt6 survives (hold)
alterparam freq=4e9
alterparam window=1
foreach side -1 1
  set good = 30e-12
  set bad = 94e-12
  set passed = 0
  repeat 6
    let trial = ($good+$bad)/2
    set trial = "$&trial"
    let offset = trial*$side
    alterparam shift=$&offset
    reset
    tran 1p 5.3n 0 1p uic
    let period = 250e-12
    meas tran supply find v(vdd) at=1n
    let half = supply/2
    meas tran p0high max v(p0) from=1n to=5n
    meas tran p0low min v(p0) from=1n to=5n
    let ringhalf = (p0high+p0low)/2
    meas tran first when v(p0)=$&ringhalf rise=1
    let wrong = 0
    let k = 1
    while k lt 4
      meas tran refedge when v(ref)=$&half rise=$&k
      let index = floor((refedge-first)/period)
      let middle = first+index*period+period/2
      meas tran made find v(count) at=$&middle
      let readout = refedge+0.49e-9
      meas tran c2 find v(cnt2) at=$&readout
      meas tran c6 find v(cnt6) at=$&readout
      let expect2 = made+1-32*(made gt 30.5)
      if $side lt 0
        let wrong = wrong+(abs(c2-expect2) gt 0.5)
      else
        let wrong = wrong+(abs(c6-made) gt 0.5)
      end
      let k = k+1
    end
    if wrong gt 0.5
      set bad = "$trial"
    else
      set good = "$trial"
      set passed = 1
    end
  end
  * zero means no trial passed, so the window is below 30 ps
  let value = $good*1e12*$passed
  if $side lt 0
    echo "cnt2_setup_window_ps = $&value"
  else
    echo "cnt6_hold_window_ps = $&value"
  end
end
.endc
.end
