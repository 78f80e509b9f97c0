* Output buffer: level restorer and three tapered inverters, ring phase to the 40 fF clock spine
.subckt outbuf vdd vss in inb out
* level restorer on the ring phase and its complement: NMOS pull-downs from the ring swing,
* cross-coupled PMOS, so no device is left half on at the ring supply level
Nn1 xn in vss vss nmos_lvt l=20n nfin=10   $ beats a 1-fin PMOS at 0.38 V of gate drive
Nn2 xp inb vss vss nmos_lvt l=20n nfin=10  $ as Nn1, equal load on the complementary phase
Np1 xn xp vdd vdd pmos_lvt l=20n nfin=1    $ minimum, the pull-downs win quickly
Np2 xp xn vdd vdd pmos_lvt l=20n nfin=1    $ as Np1
* stage 1. xn falls fast and rises late, so a low threshold centres the duty cycle.
Nn3 x1 xn vss vss nmos_lvt l=20n nfin=8    $ 4:1 skew, duty 47.6 to 50% on ideal phases over corners
Np3 x1 xn vdd vdd pmos_lvt l=20n nfin=2
Nn4 xd xp vss vss nmos_lvt l=20n nfin=8    $ same load on xp keeps the restorer symmetric
Np4 xd xp vdd vdd pmos_lvt l=20n nfin=2
* stage 2, taper of 3
Nn5 x2 x1 vss vss nmos_lvt l=20n nfin=18
Np5 x2 x1 vdd vdd pmos_lvt l=20n nfin=18
* stage 3, drives the spine
Nn6 out x2 vss vss nmos_lvt l=20n nfin=54  $ 40 fF in about 20 ps
Np6 out x2 vdd vdd pmos_lvt l=20n nfin=54
* wire loads
Cw_xn xn vss {0.15f*wire}
Cw_xp xp vss {0.15f*wire}
Cw_xd xd vss {0.15f*wire}
Cw1 x1 vss {0.15f*wire}
Cw2 x2 vss {0.15f*wire}
.ends outbuf
