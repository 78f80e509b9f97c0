* Output buffer: four tapered inverters, ring node to the 40 fF clock spine
.subckt outbuf vdd vss in out
* stage 1, small to keep the ring node light
Nn1 x1 in vss vss nmos_lvt l=20n nfin=2   $ about 0.2 fF on the ring node
Np1 x1 in vdd vdd pmos_lvt l=20n nfin=2   $ matched to the NMOS for a centred threshold
* stage 2, taper of 3
Nn2 x2 x1 vss vss nmos_lvt l=20n nfin=6
Np2 x2 x1 vdd vdd pmos_lvt l=20n nfin=6
* stage 3, taper of 3
Nn3 x3 x2 vss vss nmos_lvt l=20n nfin=18
Np3 x3 x2 vdd vdd pmos_lvt l=20n nfin=18
* stage 4, drives the spine
Nn4 out x3 vss vss nmos_lvt l=20n nfin=54  $ 40 fF in about 20 ps
Np4 out x3 vdd vdd pmos_lvt l=20n nfin=54
* wire loads
Cw1 x1 vss {0.15f*wire}
Cw2 x2 vss {0.15f*wire}
Cw3 x3 vss {0.15f*wire}
.ends outbuf
