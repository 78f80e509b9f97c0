* Atarin coarse bank: binary bits of repeated unit cells on one ring node
.subckt coarse_bank vss node c0 c1 c2 c3

* bit 0, 1 unit
Xbit0_0 vss node c0 coarse_unit
* bit 1, 2 units
Xbit1_0 vss node c1 coarse_unit
Xbit1_1 vss node c1 coarse_unit
* bit 2, 4 units
Xbit2_0 vss node c2 coarse_unit
Xbit2_1 vss node c2 coarse_unit
Xbit2_2 vss node c2 coarse_unit
Xbit2_3 vss node c2 coarse_unit
* bit 3, 8 units
Xbit3_0 vss node c3 coarse_unit
Xbit3_1 vss node c3 coarse_unit
Xbit3_2 vss node c3 coarse_unit
Xbit3_3 vss node c3 coarse_unit
Xbit3_4 vss node c3 coarse_unit
Xbit3_5 vss node c3 coarse_unit
Xbit3_6 vss node c3 coarse_unit
Xbit3_7 vss node c3 coarse_unit
.ends coarse_bank
