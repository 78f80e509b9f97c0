* Atarin ring supply: PMOS current source and decoupling
.subckt header vdd vss pbias vring
Np1 vring pbias vdd vdd pmos_lvt l=40n nfin=640      ; 80x bias reference, low Vsg keeps Vdsat small
Nn1 vss vring vss vss nmos_lvt l=40n nfin=20000      ; MOS decoupling, about 2 pF on vring
.ends header
