* bank of repeated unit cells for the parallel-cell merge
.subckt unit vss node on
C1 node plate {8.9f*cscale}     ; unit capacitor
Nn1 plate on vss vss nmos_lvt l=20n nfin=6
Rw plate vss 10k
.ends unit

.subckt nested vss node on
Xinner vss node on unit
.ends nested

.subckt bank vss node c0 c1 c2
Xb0 vss node c0 unit
Xb1_0 vss node c1 unit
Xb1_1 vss node c1 unit
Xb2_0 vss node c2 unit
Xb2_1 vss node c2
+ unit
Xb2_2 vss node c2 unit
Xn0 vss node c2 nested
Xn1 vss node c2 nested
.ends bank
