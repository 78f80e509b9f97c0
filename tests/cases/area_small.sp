* Area estimate known answer: 10 fins and 20 fF in alpha, 24 fins, 4 pF and 2 kOhm in beta
.subckt small_top vdd vss in out
xa1 vdd vss in mid leaf_a
xa2 vdd vss mid out leaf_a
xgroup vdd vss out group
Cw_mid mid vss {0.15f*wire}
.ends small_top

.subckt leaf_a vdd vss in out
Nn1 out in vss vss nmos_lvt l=20n nfin=3  $ one gate a fin
Np1 out in vdd vdd pmos_lvt l=40n nfin=2  ; two gates a fin
C1 out vss {10f*cscale}
Cw_out out vss {0.15f*wire}
.ends leaf_a

* no block of its own, so its instances are opened
.subckt group vdd vss node
xb vdd vss node leaf_b
xc vdd vss node leaf_b
.ends group

.subckt leaf_b vdd vss node
Nn1 node node vss vss nmos_lvt l=20n
+ nfin=5
Cfilter node vdd 2p
R1 node vss {1k*rscale}
xinner vdd vss node leaf_c
.ends leaf_b

.subckt leaf_c vdd vss node
Nn1 vss node vss vss nmos_lvt l=40n nfin=7
.ends leaf_c
