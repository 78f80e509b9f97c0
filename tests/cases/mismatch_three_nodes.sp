* a transistor with three nodes
.subckt leaf vdd vss in out
Nn1 out in vss nmos_lvt l=20n nfin=2
.ends leaf
