Atarin ring start-up from the parked state and from all nodes at 0
* Run from the project root, with the BSIM-CMG osdi loaded by .spiceinit.

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include circuits/bias.sp
.include circuits/header.sp
.include circuits/ring.sp
.include circuits/coarse_unit.sp
.include circuits/fine_unit.sp
.include circuits/coarse_bank.sp
.include circuits/fine_bank.sp
.include circuits/therm_cell.sp
.include circuits/therm_dummy.sp
.include circuits/dco.sp

.param vdd=0.7 rscale=1 cscale=1 wire=1
.param coarse=8 fine=0 therm=7 parked=1
.temp 25
* rshunt and itl1 help the bias operating point converge at ss
.option method=trap rshunt=1e12 itl1=500

* supplies, bias and oscillator supply measured apart
Vbias vddb 0 {vdd}
Vdco vddr 0 {vdd}
Xbias vddb 0 pbias bias
* the run from every node at 0 keeps the bias supply up, so its filter starts at the operating point
.ic v(vddb)={vdd}
Xdco vddr 0 pbias park c0 c1 c2 c3 f0 f1 f2 f3 f4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ a1 a2 a3 a4 b1 b2 b3 b4 vring dco

* codes
.func bit(x,k) {floor(x/2**k)-2*floor(x/2**(k+1))}
Vc0 c0 0 {vdd*bit(coarse,0)}
Vc1 c1 0 {vdd*bit(coarse,1)}
Vc2 c2 0 {vdd*bit(coarse,2)}
Vc3 c3 0 {vdd*bit(coarse,3)}
Vf0 f0 0 {vdd*bit(fine,0)}
Vf1 f1 0 {vdd*bit(fine,1)}
Vf2 f2 0 {vdd*bit(fine,2)}
Vf3 f3 0 {vdd*bit(fine,3)}
Vf4 f4 0 {vdd*bit(fine,4)}
Vt0 t0 0 {vdd*(therm>0)}
Vt1 t1 0 {vdd*(therm>1)}
Vt2 t2 0 {vdd*(therm>2)}
Vt3 t3 0 {vdd*(therm>3)}
Vt4 t4 0 {vdd*(therm>4)}
Vt5 t5 0 {vdd*(therm>5)}
Vt6 t6 0 {vdd*(therm>6)}
Vt7 t7 0 {vdd*(therm>7)}
Vt8 t8 0 {vdd*(therm>8)}
Vt9 t9 0 {vdd*(therm>9)}
Vt10 t10 0 {vdd*(therm>10)}
Vt11 t11 0 {vdd*(therm>11)}
Vt12 t12 0 {vdd*(therm>12)}
Vt13 t13 0 {vdd*(therm>13)}
Vt14 t14 0 {vdd*(therm>14)}

* park held through the operating point, released at 1 ns
Vpark park 0 pwl(0 {vdd*parked} 1n {vdd*parked} 1.02n 0)

.control
* (a) parked operating point, park released at 1 ns
tran 0.5p 8n
let diff = v(a1)-v(b1)
let ma = v(a1)-v(vring)/2
let mb = v(b1)-v(vring)/2
let pab = ma*mb
let paa = ma*ma
let pbb = mb*mb
meas tran vring_parked avg v(vring) from=0.5n to=1n
meas tran swing_a pp diff from=6n to=8n
meas tran vring_a avg v(vring) from=6n to=8n
meas tran cab avg pab from=6n to=8n
meas tran caa avg paa from=6n to=8n
meas tran cbb avg pbb from=6n to=8n
meas tran tfirst when diff=0 rise=1 from=1n
meas tran edge1 when diff=0 rise=1 from=4n
meas tran edge2 when diff=0 rise=2 from=4n
meas tran edgelast when diff=0 rise=last from=4n
meas tran idco avg i(vdco) from=5n to=8n
meas tran ibias avg i(vbias) from=5n to=8n
let cycles = floor((edgelast-edge1)/(edge2-edge1)+0.5)
let freq_a = cycles/(edgelast-edge1)
let corr_a = cab/sqrt(caa*cbb)
let ok_a = (swing_a gt 1.5*vring_a) * (freq_a gt 0.5e9)
let diff_a = corr_a lt -0.8
let start_delay = tfirst-1n
set ok_parked = $&ok_a
set diff_parked = $&diff_a
echo "start_parked_ok = $&ok_a"
echo "diff_mode_parked = $&diff_a"
echo "correlation_a1_b1 = $&corr_a"
echo "start_delay_parked = $&start_delay"
echo "freq_parked = $&freq_a"
echo "vring_parked = $&vring_parked"
echo "vring_running = $&vring_a"
echo "ring_supply_current = $&idco"
echo "bias_supply_current = $&ibias"

* (b) every node at 0, park low throughout
alterparam parked=0
reset
tran 0.5p 8n uic
let diff = v(a1)-v(b1)
let ma = v(a1)-v(vring)/2
let mb = v(b1)-v(vring)/2
let pab = ma*mb
let paa = ma*ma
let pbb = mb*mb
meas tran swing_b pp diff from=6n to=8n
meas tran vring_b avg v(vring) from=6n to=8n
meas tran cab avg pab from=6n to=8n
meas tran caa avg paa from=6n to=8n
meas tran cbb avg pbb from=6n to=8n
meas tran edge1 when diff=0 rise=1 from=4n
meas tran edge2 when diff=0 rise=2 from=4n
meas tran edgelast when diff=0 rise=last from=4n
let cycles = floor((edgelast-edge1)/(edge2-edge1)+0.5)
let freq_b = cycles/(edgelast-edge1)
let corr_b = cab/sqrt(caa*cbb)
let ok_b = (swing_b gt 1.5*vring_b) * (freq_b gt 0.5e9)
let diff_b = corr_b lt -0.8
echo "start_zero_ok = $&ok_b"
echo "diff_mode_zero = $&diff_b"
echo "freq_zero = $&freq_b"
let diff_mode = diff_b*$diff_parked
echo "diff_mode = $&diff_mode"
.endc
.end
