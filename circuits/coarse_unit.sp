* Atarin coarse unit: one switched capacitor, repeated for every coarse bit
.subckt coarse_unit vss node on
C1 node plate {8.9f*cscale}                          ; one coarse step, 15 of them and the fine span give 2.4:1 at tt
Nn1 plate on vss vss nmos_lvt l=20n nfin=6            ; 1.5 fF per fin keeps RC near 5 ps

* wire estimate
Cw_plate plate vss {0.15f*wire}
.ends coarse_unit
