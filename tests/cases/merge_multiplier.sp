* unit cell whose device already carries a multiplier
.subckt unit vss node on
Nn1 node on node vss nmos_lvt l=40n nfin=9 m=2
.ends unit

.subckt bank vss node on other
Xa vss node on unit
Xb vss node on unit
Xc vss node other unit
Xd vss node on unit w=2
.ends bank
