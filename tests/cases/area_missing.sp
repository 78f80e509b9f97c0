* Area estimate: leaf_gone is used and never defined
.subckt missing_top vdd vss node
xpresent vdd vss node leaf_present
xgone vdd vss node leaf_gone
.ends missing_top

.subckt leaf_present vdd vss node
Nn1 node node vss vss nmos_lvt l=20n nfin=2
.ends leaf_present
