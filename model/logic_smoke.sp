Atarin logic smoke test, d_cosim logic against an emulated DCO running 0.5% fast then 0.5% slow

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include logic.inc
.param vdd=0.7 rscale=1 cscale=1 wire=1
.option method=trap

* Kit buffer stand-in, two inverters
.subckt BUFx2_ASAP7_75t_L VSS VDD A Y
Nn1 mid A VSS VSS nmos_lvt l=20n nfin=2   $ kit input stage
Np1 mid A VDD VDD pmos_lvt l=20n nfin=2   $ kit input stage
Nn2 Y mid VSS VSS nmos_lvt l=20n nfin=6   $ kit output, two 3-fin legs
Np2 Y mid VDD VDD pmos_lvt l=20n nfin=6   $ kit output, two 3-fin legs
Cw_mid mid VSS {0.15f*wire}
.ends BUFx2_ASAP7_75t_L

* Supplies and reference
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vref ref vss PULSE(0 {vdd} 1.99n 20p 20p 1.98n 4n)

* Emulated DCO, FCW 16, phase held from 60 ps after each ref edge
.param phase0=100.3 fast=4.02e9 slow=3.98e9 turn=162n
.func wrap(x, m) {x - m*floor(x/m)}
.func bit(x, b) {wrap(floor(x/b), 2)}
Bheld held vss V = 2n + 4n*floor((time - 2.06n)/4n)
Bphase phase vss V = wrap(phase0 + fast*min(v(held), turn) + slow*max(v(held) - turn, 0), 32)
Bwhole whole vss V = floor(v(phase))
Boctant octant vss V = floor(8*(v(phase) - v(whole)))
Bcnt2 count2 vss V = wrap(v(whole) + (v(octant) > 1.5 ? 1 : 0), 32)
Bcnt6 count6 vss V = wrap(v(whole) + (v(octant) > 5.5 ? 1 : 0), 32)

* Ring nodes a1..a4 are p0 p5 p2 p7, high for four octants after their rising edge
Btdc0 tdc0 vss V = {vdd}*(wrap(v(octant) + 0.5, 8) < 4 ? 1 : 0)
Btdc1 tdc1 vss V = {vdd}*(wrap(v(octant) + 3.5, 8) < 4 ? 1 : 0)
Btdc2 tdc2 vss V = {vdd}*(wrap(v(octant) + 6.5, 8) < 4 ? 1 : 0)
Btdc3 tdc3 vss V = {vdd}*(wrap(v(octant) + 1.5, 8) < 4 ? 1 : 0)
Btdc4 tdc4 vss V = {vdd} - v(tdc0)
Btdc5 tdc5 vss V = {vdd} - v(tdc1)
Btdc6 tdc6 vss V = {vdd} - v(tdc2)
Btdc7 tdc7 vss V = {vdd} - v(tdc3)
Bc2b0 c2b0 vss V = {vdd}*bit(v(count2) + 0.5, 1)
Bc2b1 c2b1 vss V = {vdd}*bit(v(count2) + 0.5, 2)
Bc2b2 c2b2 vss V = {vdd}*bit(v(count2) + 0.5, 4)
Bc2b3 c2b3 vss V = {vdd}*bit(v(count2) + 0.5, 8)
Bc2b4 c2b4 vss V = {vdd}*bit(v(count2) + 0.5, 16)
Bc6b0 c6b0 vss V = {vdd}*bit(v(count6) + 0.5, 1)
Bc6b1 c6b1 vss V = {vdd}*bit(v(count6) + 0.5, 2)
Bc6b2 c6b2 vss V = {vdd}*bit(v(count6) + 0.5, 4)
Bc6b3 c6b3 vss V = {vdd}*bit(v(count6) + 0.5, 8)
Bc6b4 c6b4 vss V = {vdd}*bit(v(count6) + 0.5, 16)

Xlogic vdd vss ref tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7
+ c2b0 c2b1 c2b2 c2b3 c2b4 c6b0 c6b1 c6b2 c6b3 c6b4
+ park c0 c1 c2 c3 f0 f1 f2 f3 f4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ d0 d1 d2 d3 d4 d5 logic_cosim

* Bank gate loads
.subckt line_load a vss
C1 a vss {2f*cscale}   $ eight bank switch gates
.ends line_load
Xlpark park vss line_load
Xlc0 c0 vss line_load
Xlc1 c1 vss line_load
Xlc2 c2 vss line_load
Xlc3 c3 vss line_load
Xlf0 f0 vss line_load
Xlf1 f1 vss line_load
Xlf2 f2 vss line_load
Xlf3 f3 vss line_load
Xlf4 f4 vss line_load
Xlt0 t0 vss line_load
Xlt1 t1 vss line_load
Xlt2 t2 vss line_load
Xlt3 t3 vss line_load
Xlt4 t4 vss line_load
Xlt5 t5 vss line_load
Xlt6 t6 vss line_load
Xlt7 t7 vss line_load
Xlt8 t8 vss line_load
Xlt9 t9 vss line_load
Xlt10 t10 vss line_load
Xlt11 t11 vss line_load
Xlt12 t12 vss line_load
Xlt13 t13 vss line_load
Xlt14 t14 vss line_load
Xld0 d0 vss line_load
Xld1 d1 vss line_load
Xld2 d2 vss line_load
Xld3 d3 vss line_load
Xld4 d4 vss line_load
Xld5 d5 vss line_load

* Thermometer count and code lines as numbers
Bthermcode thermcode vss V = (v(t0)+v(t1)+v(t2)+v(t3)+v(t4)+v(t5)+v(t6)+v(t7)+v(t8)+v(t9)+v(t10)+v(t11)+v(t12)+v(t13)+v(t14))/{vdd}

.control
* Reset pulse, then FCW 16, dither off (this DCO has no delay line), and a preset start at
* coarse 9, fine 13, integral 7.5, K 3.1 MHz, F 21 MHz
echo "* rst_n write a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0" > logic_regs.vec
echo "0.00n  1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s" >> logic_regs.vec
echo "0.20n  0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s" >> logic_regs.vec
echo "0.30n  1s 0s 1s 1s 1s 1s 1s 0s 0s 0s 1s 0s 0s 0s 0s" >> logic_regs.vec
echo "0.35n  1s 1s 1s 1s 1s 1s 1s 0s 0s 0s 1s 0s 0s 0s 0s" >> logic_regs.vec
echo "0.40n  1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 1s 0s" >> logic_regs.vec
echo "0.45n  1s 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 1s 0s" >> logic_regs.vec
echo "0.50n  1s 0s 0s 0s 0s 0s 1s 0s 0s 0s 0s 1s 0s 0s 1s" >> logic_regs.vec
echo "0.55n  1s 1s 0s 0s 0s 0s 1s 0s 0s 0s 0s 1s 0s 0s 1s" >> logic_regs.vec
echo "0.60n  1s 0s 0s 0s 0s 1s 0s 0s 0s 0s 0s 1s 1s 0s 1s" >> logic_regs.vec
echo "0.65n  1s 1s 0s 0s 0s 1s 0s 0s 0s 0s 0s 1s 1s 0s 1s" >> logic_regs.vec
echo "0.70n  1s 0s 0s 0s 0s 1s 1s 0s 0s 0s 0s 0s 0s 0s 0s" >> logic_regs.vec
echo "0.75n  1s 1s 0s 0s 0s 1s 1s 0s 0s 0s 0s 0s 0s 0s 0s" >> logic_regs.vec
echo "0.80n  1s 0s 0s 0s 1s 0s 0s 0s 0s 0s 1s 1s 1s 1s 0s" >> logic_regs.vec
echo "0.85n  1s 1s 0s 0s 1s 0s 0s 0s 0s 0s 1s 1s 1s 1s 0s" >> logic_regs.vec
echo "0.90n  1s 0s 0s 0s 1s 0s 1s 0s 0s 1s 1s 0s 0s 0s 0s" >> logic_regs.vec
echo "0.95n  1s 1s 0s 0s 1s 0s 1s 0s 0s 1s 1s 0s 0s 0s 0s" >> logic_regs.vec
echo "1.00n  1s 0s 0s 0s 1s 1s 0s 0s 0s 1s 0s 1s 0s 1s 1s" >> logic_regs.vec
echo "1.05n  1s 1s 0s 0s 1s 1s 0s 0s 0s 1s 0s 1s 0s 1s 1s" >> logic_regs.vec
echo "1.10n  1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 1s 1s 0s" >> logic_regs.vec
echo "1.15n  1s 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 1s 1s 0s" >> logic_regs.vec
echo "1.20n  1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 1s 1s 0s" >> logic_regs.vec
tran 1p 330n 0 5p
meas tran code_start find v(thermcode) at=20n
meas tran code_fast find v(thermcode) at=160n
meas tran code_slow find v(thermcode) at=328n
meas tran coarse_line find v(c0) at=100n
meas tran fine_line find v(f0) at=100n
if code_start > 6.5 & code_start < 7.5 & code_fast < 0.5 & code_slow > 1.5
  echo smoke pass with therm falling while the DCO is fast and rising while it is slow
else
  echo smoke FAIL
end
.endc
.end
