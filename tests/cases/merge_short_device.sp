* unit cell with a three-node transistor, repeated
.subckt unit vss node on
Nn1 node on vss nmos_lvt
.ends unit

.subckt bank vss node on
Xa vss node on unit
Xb vss node on unit
.ends bank
