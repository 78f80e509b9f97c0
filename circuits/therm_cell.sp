* Atarin thermometer cell: two unequal varactor pairs, only their difference tunes
.subckt therm_cell vdd vss p n d
Nn_inv dbar d vss vss nmos_lvt l=20n nfin=1          ; local inverse, static
Np_inv dbar d vdd vdd pmos_lvt l=20n nfin=1             ; as its NMOS

* d=1 turns the large pair off and the small pair on, so the ring speeds up
Np_large_p dbar p dbar dbar pmos_lvt l=40n nfin=18    ; large pair, on while d=0
Np_large_n dbar n dbar dbar pmos_lvt l=40n nfin=18      ; matches the p side
Np_small_p d p d d pmos_lvt l=40n nfin=13             ; 28% smaller, the difference sets one step
Np_small_n d n d d pmos_lvt l=40n nfin=13               ; matches the p side

* wire estimate
Cw_dbar dbar vss {0.15f*wire}
.ends therm_cell
