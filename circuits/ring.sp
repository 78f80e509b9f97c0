* Atarin ring: four pseudo-differential stages, swap at stage 4
.subckt ring vdd vring vss park a1 a2 a3 a4 b1 b2 b3 b4

* stage inverters
Nn_a2 a2 a1 vss vss nmos_lvt l=40n nfin=270        ; twice minimum length against flicker, vring near 0.41 V at 2 mA
Np_a2 a2 a1 vring vring pmos_lvt l=40n nfin=360        ; 1.33x NMOS for equal edges
Nn_a3 a3 a2 vss vss nmos_lvt l=40n nfin=270             ; as Nn_a2
Np_a3 a3 a2 vring vring pmos_lvt l=40n nfin=360         ; as Np_a2
Nn_a4 a4 a3 vss vss nmos_lvt l=40n nfin=270             ; as Nn_a2
Np_a4 a4 a3 vring vring pmos_lvt l=40n nfin=360         ; as Np_a2
Nn_a1 a1 b4 vss vss nmos_lvt l=40n nfin=270             ; as Nn_a2
Np_a1 a1 b4 vring vring pmos_lvt l=40n nfin=360         ; as Np_a2
Nn_b2 b2 b1 vss vss nmos_lvt l=40n nfin=270             ; as Nn_a2
Np_b2 b2 b1 vring vring pmos_lvt l=40n nfin=360         ; as Np_a2
Nn_b3 b3 b2 vss vss nmos_lvt l=40n nfin=270             ; as Nn_a2
Np_b3 b3 b2 vring vring pmos_lvt l=40n nfin=360         ; as Np_a2
Nn_b4 b4 b3 vss vss nmos_lvt l=40n nfin=270             ; as Nn_a2
Np_b4 b4 b3 vring vring pmos_lvt l=40n nfin=360         ; as Np_a2
Nn_b1 b1 a4 vss vss nmos_lvt l=40n nfin=270             ; as Nn_a2
Np_b1 b1 a4 vring vring pmos_lvt l=40n nfin=360         ; as Np_a2

* cross-coupled keepers
Nkn_a1 a1 b1 vss vss nmos_lvt l=40n nfin=104        ; 0.39 of the stage, half cost 20% of the top
Nkp_a1 a1 b1 vring vring pmos_lvt l=40n nfin=128        ; 1.25x Nkn for equal pull
Nkn_b1 b1 a1 vss vss nmos_lvt l=40n nfin=104            ; as Nkn_a1
Nkp_b1 b1 a1 vring vring pmos_lvt l=40n nfin=128        ; 1.25x Nkn for equal pull
Nkn_a2 a2 b2 vss vss nmos_lvt l=40n nfin=104            ; as Nkn_a1
Nkp_a2 a2 b2 vring vring pmos_lvt l=40n nfin=128        ; 1.25x Nkn for equal pull
Nkn_b2 b2 a2 vss vss nmos_lvt l=40n nfin=104            ; as Nkn_a1
Nkp_b2 b2 a2 vring vring pmos_lvt l=40n nfin=128        ; 1.25x Nkn for equal pull
Nkn_a3 a3 b3 vss vss nmos_lvt l=40n nfin=104            ; as Nkn_a1
Nkp_a3 a3 b3 vring vring pmos_lvt l=40n nfin=128        ; 1.25x Nkn for equal pull
Nkn_b3 b3 a3 vss vss nmos_lvt l=40n nfin=104            ; as Nkn_a1
Nkp_b3 b3 a3 vring vring pmos_lvt l=40n nfin=128        ; 1.25x Nkn for equal pull
Nkn_a4 a4 b4 vss vss nmos_lvt l=40n nfin=104            ; as Nkn_a1
Nkp_a4 a4 b4 vring vring pmos_lvt l=40n nfin=128        ; 1.25x Nkn for equal pull
Nkn_b4 b4 a4 vss vss nmos_lvt l=40n nfin=104            ; as Nkn_a1
Nkp_b4 b4 a4 vring vring pmos_lvt l=40n nfin=128        ; 1.25x Nkn for equal pull

* park: a1 low and b1 high, so the parked state is differential
Nn_park_inv parkb park vss vss nmos_lvt l=20n nfin=2     ; small, runs on vdd
Np_park_inv parkb park vdd vdd pmos_lvt l=20n nfin=2    ; as its NMOS
Nn_park a1 park vss vss nmos_lvt l=20n nfin=64             ; with the a1 keeper, beats the stage PMOS
Np_park b1 parkb vring vring pmos_lvt l=20n nfin=192       ; with the b1 keeper, beats the stage NMOS (1.5x per fin)

* ring wires
Cw_a1 a1 vss {0.15f*wire}
Cw_a2 a2 vss {0.15f*wire}
Cw_a3 a3 vss {0.15f*wire}
Cw_a4 a4 vss {0.15f*wire}
Cw_b1 b1 vss {0.15f*wire}
Cw_b2 b2 vss {0.15f*wire}
Cw_b3 b3 vss {0.15f*wire}
Cw_b4 b4 vss {0.15f*wire}
Cw_parkb parkb vss {0.15f*wire}
.ends ring
