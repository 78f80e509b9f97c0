* Atarin thermometer dummy: half of the bank's varactors on, half off
.subckt therm_dummy vdd vss p n
Np_on_p vdd p vdd vdd pmos_lvt l=40n nfin=233         ; 15 cells x (18+13)/2 on, rounded
Np_on_n vdd n vdd vdd pmos_lvt l=40n nfin=233           ; matches the p side
Np_off_p vss p vss vss pmos_lvt l=40n nfin=232        ; and the rest off
Np_off_n vss n vss vss pmos_lvt l=40n nfin=232          ; matches the p side
.ends therm_dummy
