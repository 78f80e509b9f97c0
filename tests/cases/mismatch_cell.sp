* two-level cell for the threshold-mismatch writer
.subckt leaf vdd vss in out
Nn1 out in vss vss nmos_lvt l=20n nfin=2        ; pull-down
Np1 out in vdd vdd pmos_lvt l=20n nfin = 3
Rs out inner {10*rscale}
Cw_inner inner vss {0.15f*wire}
.ends leaf

.subckt pair vdd vss a y
Xfirst vdd vss a mid leaf
Xsecond vdd vss mid y leaf
Rload y 0 {1k*rscale}
Nkeep mid y vss vss
+ nmos_lvt l=20n nfin=1
.ends pair
