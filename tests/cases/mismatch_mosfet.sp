* a MOSFET card where a BSIM-CMG instance is expected
.subckt leaf vdd vss in out
M1 out in vss vss nmos_lvt l=20n nfin=2
.ends leaf
