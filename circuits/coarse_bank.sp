* Atarin coarse bank: binary switched capacitors on one ring node
.subckt coarse_bank vss node c0 c1 c2 c3
C0 node plate0 {15.7f*cscale}                        ; one step, 15 steps and the fine span give 4.4:1
C1 node plate1 {31.4f*cscale}                           ; 2 steps
C2 node plate2 {62.8f*cscale}                           ; 4 steps
C3 node plate3 {125.6f*cscale}                          ; 8 steps
Nn0 plate0 c0 vss vss nmos_lvt l=20n nfin=10          ; 1.5 fF per fin keeps RC near 5 ps
Nn1 plate1 c1 vss vss nmos_lvt l=20n nfin=20            ; fins follow the capacitor
Nn2 plate2 c2 vss vss nmos_lvt l=20n nfin=40            ; fins follow the capacitor
Nn3 plate3 c3 vss vss nmos_lvt l=20n nfin=80            ; fins follow the capacitor

* wire estimates
Cw_plate0 plate0 vss {0.15f*wire}
Cw_plate1 plate1 vss {0.15f*wire}
Cw_plate2 plate2 vss {0.15f*wire}
Cw_plate3 plate3 vss {0.15f*wire}
.ends coarse_bank
