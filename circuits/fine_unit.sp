* Atarin fine unit: one MOS varactor, repeated for every fine bit
.subckt fine_unit vss node on

* A varactor, not a switched capacitor: it follows the thermometer's varactors over the corners, so F/K
* holds near 6 codes. Its gate is on the code line because a PMOS with its channel there stalled the solver.
Nn_var node on node vss nmos_lvt l=40n nfin=9          ; 31 units span 2.3 coarse steps at tt and 1.3 at the slowest band at sc
.ends fine_unit
