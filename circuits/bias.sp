* Atarin ring bias: beta multiplier plus a Vgs/R current, summed in the header reference
.subckt bias vdd vss pbias

* beta multiplier, its current rises with temperature
Np1 pcore pcore vdd vdd pmos_lvt l=40n nfin=4         ; core mirror diode
Np2 ngate pcore vdd vdd pmos_lvt l=40n nfin=4         ; unity copy into the unit diode
Nn1 ngate ngate vss vss nmos_lvt l=40n nfin=2         ; unit diode
Nn2 pcore ngate source vss nmos_lvt l=40n nfin=16     ; 8x unit sets the delta Vgs
R1 source vss {9.3k*rscale}                            ; about 12 uA at 25 C

* Vgs/R leg, its current falls with temperature
Np3 drive pcore vdd vdd pmos_lvt l=40n nfin=1         ; quarter copy biases the Vgs device
Nn3 drive gate_ref vss vss nmos_lvt l=40n nfin=8      ; weak inversion, steep Vgs drop when hot
Nn4 pbias drive gate_ref vss nmos_lvt l=40n nfin=16   ; follower puts that Vgs across R2
R2 gate_ref vss {9.9k*rscale}                          ; ratio to R1 sets the temperature slope

* Rinj feeds R2 from vdd, so the leg's current falls as vdd rises. That offsets
* the header's output conductance and roughly halves the ring's supply pushing.
Rinj vdd gate_ref {47k*rscale}

* header reference diode sums both currents
Np4 pbias pbias vdd vdd pmos_lvt l=40n nfin=8         ; header is 80x, same Vsg
Nn5 pbias ngate vss vss nmos_lvt l=40n nfin=2         ; unity copy of the beta current

* start-up leg
Rstart vdd kick {1meg*rscale}                          ; weak pull-up, 0.7 uA when running
Nn6 kick ngate vss vss nmos_lvt l=40n nfin=8          ; drops kick once the core runs
Nn7 pcore kick vss vss nmos_lvt l=40n nfin=1          ; pulls the core on at power-up

* wire estimates
Cw_pcore pcore vss {0.15f*wire}
Cw_ngate ngate vss {0.15f*wire}
Cw_source source vss {0.15f*wire}
Cw_drive drive vss {0.15f*wire}
Cw_gate_ref gate_ref vss {0.15f*wire}
Cw_kick kick vss {0.15f*wire}
.ends bias
