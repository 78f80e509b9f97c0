* Atarin oscillator: header, ring and the three banks
.subckt dco vdd vss pbias park c0 c1 c2 c3 f0 f1 f2 f3 f4 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ a1 a2 a3 a4 b1 b2 b3 b4 vring

Xheader vdd vss pbias vring header
Xring vdd vring vss park a1 a2 a3 a4 b1 b2 b3 b4 ring

* coarse and fine banks, one per node
Xcoarse_a1 vss a1 c0 c1 c2 c3 coarse_bank
Xcoarse_a2 vss a2 c0 c1 c2 c3 coarse_bank
Xcoarse_a3 vss a3 c0 c1 c2 c3 coarse_bank
Xcoarse_a4 vss a4 c0 c1 c2 c3 coarse_bank
Xcoarse_b1 vss b1 c0 c1 c2 c3 coarse_bank
Xcoarse_b2 vss b2 c0 c1 c2 c3 coarse_bank
Xcoarse_b3 vss b3 c0 c1 c2 c3 coarse_bank
Xcoarse_b4 vss b4 c0 c1 c2 c3 coarse_bank
Xfine_a1 vss a1 f0 f1 f2 f3 f4 fine_bank
Xfine_a2 vss a2 f0 f1 f2 f3 f4 fine_bank
Xfine_a3 vss a3 f0 f1 f2 f3 f4 fine_bank
Xfine_a4 vss a4 f0 f1 f2 f3 f4 fine_bank
Xfine_b1 vss b1 f0 f1 f2 f3 f4 fine_bank
Xfine_b2 vss b2 f0 f1 f2 f3 f4 fine_bank
Xfine_b3 vss b3 f0 f1 f2 f3 f4 fine_bank
Xfine_b4 vss b4 f0 f1 f2 f3 f4 fine_bank

* thermometer bank on (a2, b2), dummies on the other pairs
Xtherm0 vdd vss a2 b2 t0 therm_cell
Xtherm1 vdd vss a2 b2 t1 therm_cell
Xtherm2 vdd vss a2 b2 t2 therm_cell
Xtherm3 vdd vss a2 b2 t3 therm_cell
Xtherm4 vdd vss a2 b2 t4 therm_cell
Xtherm5 vdd vss a2 b2 t5 therm_cell
Xtherm6 vdd vss a2 b2 t6 therm_cell
Xtherm7 vdd vss a2 b2 t7 therm_cell
Xtherm8 vdd vss a2 b2 t8 therm_cell
Xtherm9 vdd vss a2 b2 t9 therm_cell
Xtherm10 vdd vss a2 b2 t10 therm_cell
Xtherm11 vdd vss a2 b2 t11 therm_cell
Xtherm12 vdd vss a2 b2 t12 therm_cell
Xtherm13 vdd vss a2 b2 t13 therm_cell
Xtherm14 vdd vss a2 b2 t14 therm_cell
Xdummy1 vdd vss a1 b1 therm_dummy
Xdummy3 vdd vss a3 b3 therm_dummy
Xdummy4 vdd vss a4 b4 therm_dummy
.ends dco
