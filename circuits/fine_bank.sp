* Atarin fine bank: binary switched capacitors on one ring node
.subckt fine_bank vss node f0 f1 f2 f3 f4
C0 node plate0 {0.73f*cscale}                         ; whole span 1.45 coarse steps
C1 node plate1 {1.46f*cscale}                           ; 2 LSB
C2 node plate2 {2.92f*cscale}                           ; 4 LSB
C3 node plate3 {5.84f*cscale}                           ; 8 LSB
C4 node plate4 {11.68f*cscale}                          ; 16 LSB
Nn0 plate0 f0 vss vss nmos_lvt l=20n nfin=1           ; binary fins keep the off load binary
Nn1 plate1 f1 vss vss nmos_lvt l=20n nfin=2             ; fins follow the capacitor
Nn2 plate2 f2 vss vss nmos_lvt l=20n nfin=4             ; fins follow the capacitor
Nn3 plate3 f3 vss vss nmos_lvt l=20n nfin=8             ; fins follow the capacitor
Nn4 plate4 f4 vss vss nmos_lvt l=20n nfin=16            ; fins follow the capacitor

* wire estimates
Cw_plate0 plate0 vss {0.15f*wire}
Cw_plate1 plate1 vss {0.15f*wire}
Cw_plate2 plate2 vss {0.15f*wire}
Cw_plate3 plate3 vss {0.15f*wire}
Cw_plate4 plate4 vss {0.15f*wire}
.ends fine_bank
