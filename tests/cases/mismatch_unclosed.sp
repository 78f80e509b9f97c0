* a subcircuit without .ends
.subckt leaf vdd vss in out
Nn1 out in vss vss nmos_lvt l=20n nfin=2
