* a device line cut short
.subckt leaf vdd vss in out
Nn1 out in
Np1 out in vdd vdd pmos_lvt l=20n nfin=3
.ends leaf
