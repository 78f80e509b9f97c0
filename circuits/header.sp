* Atarin ring supply: PMOS current source and decoupling
.subckt header vdd vss pbias vring
Np1 vring pbias vdd vdd pmos_lvt l=40n nfin=3840     ; 80x reference, sized for 3 mA at 0.2 V headroom (ss, low R)
Nn1 vss vring vss vss nmos_lvt l=40n nfin=20000      ; MOS decoupling, about 2 pF on vring
.ends header
