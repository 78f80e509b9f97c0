* Reference clock buffer
.subckt refbuf vdd vss in out
Nfirstn mid in vss vss nmos_lvt l=20n nfin=5     $ light load on the 200 ohm input
Nfirstp mid in vdd vdd pmos_lvt l=20n nfin=7     $ fan-out four to the output stage
Nsecondn out mid vss vss nmos_lvt l=20n nfin=20  $ 15 ps fall at ss, doubled wire
Nsecondp out mid vdd vdd pmos_lvt l=20n nfin=30  $ 15 ps rise at ss, weaker holes
Cw_mid mid vss {0.15f*wire}
.ends refbuf
