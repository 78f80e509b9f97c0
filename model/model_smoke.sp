Atarin model smoke test: frequency at four codes and sense decoding against the model phase
* load build/model/dco.osdi first (osdi line in .spiceinit)
.param vdd=0.7
.option temp=25
.include atarin_model.inc

Vdd vdd 0 {vdd}
* park from 405 to 420 ns, in the last segment
Vpark park 0 pwl(0 0 405n 0 405.01n {vdd} 420n {vdd} 420.01n 0)
Vref ref_in 0 pulse(0 {vdd} 1n 10p 10p 1.99n 4n)

* codes per 100 ns segment (coarse, fine, therm): (4,1,0) (0,0,0) (15,31,15) (7,20,7) (4,1,0)
Vc0 c0 0 pwl(0 0 200n 0 200.01n {vdd} 400n {vdd} 400.01n 0)
Vc1 c1 0 pwl(0 0 200n 0 200.01n {vdd} 400n {vdd} 400.01n 0)
Vc2 c2 0 pwl(0 {vdd} 100n {vdd} 100.01n 0 200n 0 200.01n {vdd})
Vc3 c3 0 pwl(0 0 200n 0 200.01n {vdd} 300n {vdd} 300.01n 0)
Vf0 f0 0 pwl(0 {vdd} 100n {vdd} 100.01n 0 200n 0 200.01n {vdd} 300n {vdd} 300.01n 0 400n 0 400.01n {vdd})
Vf1 f1 0 pwl(0 0 200n 0 200.01n {vdd} 300n {vdd} 300.01n 0)
Vf2 f2 0 pwl(0 0 200n 0 200.01n {vdd} 400n {vdd} 400.01n 0)
Vf3 f3 0 pwl(0 0 200n 0 200.01n {vdd} 300n {vdd} 300.01n 0)
Vf4 f4 0 pwl(0 0 200n 0 200.01n {vdd} 400n {vdd} 400.01n 0)
Vt0 t0 0 pwl(0 0 200n 0 200.01n {vdd} 400n {vdd} 400.01n 0)
Vt1 t1 0 pwl(0 0 200n 0 200.01n {vdd} 400n {vdd} 400.01n 0)
Vt2 t2 0 pwl(0 0 200n 0 200.01n {vdd} 400n {vdd} 400.01n 0)
Vt3 t3 0 pwl(0 0 200n 0 200.01n {vdd} 400n {vdd} 400.01n 0)
Vt4 t4 0 pwl(0 0 200n 0 200.01n {vdd} 400n {vdd} 400.01n 0)
Vt5 t5 0 pwl(0 0 200n 0 200.01n {vdd} 400n {vdd} 400.01n 0)
Vt6 t6 0 pwl(0 0 200n 0 200.01n {vdd} 400n {vdd} 400.01n 0)
Vt7 t7 0 pwl(0 0 200n 0 200.01n {vdd} 300n {vdd} 300.01n 0)
Vt8 t8 0 pwl(0 0 200n 0 200.01n {vdd} 300n {vdd} 300.01n 0)
Vt9 t9 0 pwl(0 0 200n 0 200.01n {vdd} 300n {vdd} 300.01n 0)
Vt10 t10 0 pwl(0 0 200n 0 200.01n {vdd} 300n {vdd} 300.01n 0)
Vt11 t11 0 pwl(0 0 200n 0 200.01n {vdd} 300n {vdd} 300.01n 0)
Vt12 t12 0 pwl(0 0 200n 0 200.01n {vdd} 300n {vdd} 300.01n 0)
Vt13 t13 0 pwl(0 0 200n 0 200.01n {vdd} 300n {vdd} 300.01n 0)
Vt14 t14 0 pwl(0 0 200n 0 200.01n {vdd} 300n {vdd} 300.01n 0)

* dither code 0, no temperature shift or frequency offset
Xdut vdd 0 ref_in ref clk_out park c0 c1 c2 c3 f0 f1 f2 f3 f4
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 0 0 0
+ tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 cnt2_0 cnt2_1 cnt2_2 cnt2_3 cnt2_4
+ cnt6_0 cnt6_1 cnt6_2 cnt6_3 cnt6_4 0 0 atarin_model
Cspine clk_out 0 40f

.option method=trap
.tran 1p 500n 0 1p

.control
run
* meas keeps about seven digits, so frequencies come from the phase slope,
* not from differences of phase readings
let phase = v(n.xdut.ndco#phase)
let phase_slope = deriv(phase)
let half = 0.35

* expected periods from the default increments
compose period_expected values 249.99p 140.8p 580.065p 352.375p

echo "segment  f_expected  f_phase  error_ppm  f_edges  error_ppm"
let seg = 0
while seg < 4
  let t1 = seg*100n + 5n
  let t2 = seg*100n + 95n
  let f_expected = 1/period_expected[seg]
  meas tran f_phase avg phase_slope from=$&t1 to=$&t2
  let cycles = floor(f_expected*85n)
  meas tran edge1 when v(xdut.a1)=v(xdut.b1) rise=1 td=$&t1
  let last = cycles + 1
  meas tran edge2 when v(xdut.a1)=v(xdut.b1) rise=$&last td=$&t1
  let f_edges = cycles/(edge2 - edge1)
  let ppm_phase = (f_phase/f_expected - 1)*1e6
  let ppm_edges = (f_edges/f_expected - 1)*1e6
  echo "$&seg $&f_expected $&f_phase $&ppm_phase $&f_edges $&ppm_edges"
  let seg = seg + 1
end

* decode every reference edge as the logic does, against floor(8*phase) at the TDC's copy of ref
* A ref edge within one time step of an octant edge may decode either way,
* because each bridge fires at the first time point past its threshold.
let edges = 0
let wrong = 0
let at_edge = 0
let invalid = 0
let k = 1
while k <= 99
  meas tran tref when v(xdut.ref_tdc)=0.35 rise=$&k
  let tread = tref + 2n
  meas tran phi find phase when v(xdut.ref_tdc)=0.35 rise=$&k
  meas tran f_local find phase_slope when v(xdut.ref_tdc)=0.35 rise=$&k
  meas tran q0 find v(tdc0) at=$&tread
  meas tran q1 find v(tdc1) at=$&tread
  meas tran q2 find v(tdc2) at=$&tread
  meas tran q3 find v(tdc3) at=$&tread
  meas tran q4 find v(tdc4) at=$&tread
  meas tran q5 find v(tdc5) at=$&tread
  meas tran q6 find v(tdc6) at=$&tread
  meas tran q7 find v(tdc7) at=$&tread
  meas tran m0 find v(cnt2_0) at=$&tread
  meas tran m1 find v(cnt2_1) at=$&tread
  meas tran m2 find v(cnt2_2) at=$&tread
  meas tran m3 find v(cnt2_3) at=$&tread
  meas tran m4 find v(cnt2_4) at=$&tread
  meas tran n0 find v(cnt6_0) at=$&tread
  meas tran n1 find v(cnt6_1) at=$&tread
  meas tran n2 find v(cnt6_2) at=$&tread
  meas tran n3 find v(cnt6_3) at=$&tread
  meas tran n4 find v(cnt6_4) at=$&tread
  let u1 = q0 gt half
  let u2 = q1 lt half
  let u3 = q2 gt half
  let u4 = q3 lt half
  let cnt2 = (m0 gt half) + 2*(m1 gt half) + 4*(m2 gt half) + 8*(m3 gt half) + 16*(m4 gt half)
  let cnt6 = (n0 gt half) + 2*(n1 gt half) + 4*(n2 gt half) + 8*(n3 gt half) + 16*(n4 gt half)
  let first_half = u1*(u2 ge u3)*(u3 ge u4)
  let second_half = (1 - u1)*(u2 le u3)*(u3 le u4)
  let octant = u1*(u2 + u3 + u4) + (1 - u1)*(7 - u2 - u3 - u4)
  let count = u1*cnt6 + (1 - u1)*(cnt2 - 1 + 32)
  let count = count - 32*floor(count/32)
  let decoded = 8*count + octant
  let lsb = 8*phi
  let expected = floor(lsb) - 256*floor(floor(lsb)/256)
  let fraction = lsb - floor(lsb)
  let margin = (fraction lt 0.5)*fraction + (fraction ge 0.5)*(1 - fraction)
  let margin_ps = 1e12*margin/(8*f_local)
  let complements = ((q4 gt half) ne (q0 gt half))*((q5 gt half) ne (q1 gt half))
  let complements = complements*((q6 gt half) ne (q2 gt half))*((q7 gt half) ne (q3 gt half))
  let invalid = invalid + 2 - first_half - second_half - complements
  if decoded ne expected
    if margin_ps le 1
      let at_edge = at_edge + 1
    else
      let wrong = wrong + 1
    end
    echo "ref edge $&k at $&tref: decoded $&decoded expected $&expected, $&margin_ps ps from the octant edge"
  end
  let edges = edges + 1
  let k = k + 1
end
echo "decode: $&edges reference edges, $&wrong wrong, $&at_edge within 1 ps of an octant edge, $&invalid invalid TDC words"

* wake from park: ring supply and frequency against the settled value
meas tran vring_run find v(xdut.vring) at=404n
meas tran vring_parked find v(xdut.vring) at=419.9n
echo "ring supply $&vring_run V running, $&vring_parked V at the end of park"
echo "after release  f_phase  error_percent"
foreach start 420.2n 422n 425n 430n 440n 460n 490n
  let t1 = $start
  let t2 = t1 + 2n
  meas tran f_phase avg phase_slope from=$&t1 to=$&t2
  let error_percent = (f_phase*period_expected[0] - 1)*100
  echo "$start $&f_phase $&error_percent"
end
.endc
.end
