* Atarin fine bank: binary bits of repeated varactor units on one ring node
.subckt fine_bank vss node f0 f1 f2 f3 f4

* bit 0, 1 unit
Xbit0_0 vss node f0 fine_unit
* bit 1, 2 units
Xbit1_0 vss node f1 fine_unit
Xbit1_1 vss node f1 fine_unit
* bit 2, 4 units
Xbit2_0 vss node f2 fine_unit
Xbit2_1 vss node f2 fine_unit
Xbit2_2 vss node f2 fine_unit
Xbit2_3 vss node f2 fine_unit
* bit 3, 8 units
Xbit3_0 vss node f3 fine_unit
Xbit3_1 vss node f3 fine_unit
Xbit3_2 vss node f3 fine_unit
Xbit3_3 vss node f3 fine_unit
Xbit3_4 vss node f3 fine_unit
Xbit3_5 vss node f3 fine_unit
Xbit3_6 vss node f3 fine_unit
Xbit3_7 vss node f3 fine_unit
* bit 4, 16 units
Xbit4_0 vss node f4 fine_unit
Xbit4_1 vss node f4 fine_unit
Xbit4_2 vss node f4 fine_unit
Xbit4_3 vss node f4 fine_unit
Xbit4_4 vss node f4 fine_unit
Xbit4_5 vss node f4 fine_unit
Xbit4_6 vss node f4 fine_unit
Xbit4_7 vss node f4 fine_unit
Xbit4_8 vss node f4 fine_unit
Xbit4_9 vss node f4 fine_unit
Xbit4_10 vss node f4 fine_unit
Xbit4_11 vss node f4 fine_unit
Xbit4_12 vss node f4 fine_unit
Xbit4_13 vss node f4 fine_unit
Xbit4_14 vss node f4 fine_unit
Xbit4_15 vss node f4 fine_unit
.ends fine_bank
