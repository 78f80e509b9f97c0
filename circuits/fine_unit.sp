* Atarin fine unit: one switched capacitor, repeated for every fine bit
.subckt fine_unit vss node on
C1 node plate {0.76f*cscale}                         ; 31 units span 1.7 coarse steps, 1.5 at doubled wire
Nn1 plate on vss vss nmos_lvt l=20n nfin=1            ; smallest switch, its off load sits in every unit

* wire estimate
Cw_plate plate vss {0.15f*wire}
.ends fine_unit
