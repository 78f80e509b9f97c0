* Atarin ring bias: beta multiplier plus a Vgs/R current, summed in the header reference
.subckt bias vdd vss pbias

* beta multiplier, its current rises with temperature
Np1 pcore pcore vdd vdd pmos_lvt l=40n nfin=16        ; near weak inversion, Vdsat under 0.16 V at ss
Np2 ngate pcore vdd vdd pmos_lvt l=40n nfin=16        ; unity copy into the unit diode
Nn1 ngate ngate vss vss nmos_lvt l=40n nfin=32        ; unit diode, wide for weak inversion and Np2's headroom
Nn2 pcore ngate source vss nmos_lvt l=40n nfin=256    ; 8x unit, weak inversion: current n Vt ln(8)/R, free of mobility
R1 source vss {9.75k*rscale}                           ; about 6 uA at 25 C, 1/R rather than 1/R^2

* Vgs/R leg, its current falls with temperature
Np3 drive pcore vdd vdd pmos_lvt l=40n nfin=4         ; quarter copy biases the Vgs device
Nn3 drive gate_ref vss vss nmos_lvt l=40n nfin=16     ; weak inversion, low Vgs leaves the follower 35 mV at sc
Nn4 pmirror drive gate_ref vss nmos_lvt l=40n nfin=64 ; follower, wide so that Np3 stays saturated at sc
R2 gate_ref vss {10.35k*rscale}                        ; ratio to R1 keeps the sum flat in temperature

* Rinj feeds R2 from vdd, so the leg's current falls a little as vdd rises. It trims the
* slow supply pushing; above the gate filter's corner only the header's own conductance acts.
Rinj vdd gate_ref {250k*rscale}

* header reference diode sums both currents
Np4 pmirror pmirror vdd vdd pmos_lvt l=40n nfin=48    ; header is 80x, same Vsg
Nn5 pmirror ngate vss vss nmos_lvt l=40n nfin=32      ; unity copy of the beta current

* Gate filter of the header. It sits here rather than in the header so that its
* capacitor starts charged in runs that take the bias nodes as initial conditions.
* The capacitor goes to vdd, so the header's Vsg holds still under supply ripple.
Rfilter pmirror pbias {96k*rscale}                     ; 17 kHz corner, its own noise at the gate falls as 1/sqrt(R)
Cfilter pbias vdd {100p*cscale}                        ; large, because kT/C on the header gate is the filter's own noise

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
Cw_pmirror pmirror vss {0.15f*wire}
Cw_kick kick vss {0.15f*wire}
.ends bias
