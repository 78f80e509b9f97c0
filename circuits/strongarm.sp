* StrongARM comparator with NAND SR output latch
.subckt strongarm vdd vss clk inp inn q

* local clock inverter
Nclkn clkb clk vss vss nmos_lvt l=20n nfin=4     $ clkb fall starts evaluation
Nclkp clkb clk vdd vdd pmos_lvt l=20n nfin=2     $ reset edge not critical

* PMOS input pair, because the ring crossing sits near vring/2 where an NMOS pair has little overdrive.
* The lower gate wins, so inp above inn charges xp and raises op.
Ntail tail clkb vdd vdd pmos_lvt l=20n nfin=8    $ feeds both sides at full gm
Ninp xn inp tail vdd pmos_lvt l=20n nfin=3       $ gm against ring node load
Ninn xp inn tail vdd pmos_lvt l=20n nfin=3       $ equal to Ninp

* regenerative pair
Nriseop op on xp vdd pmos_lvt l=20n nfin=3       $ regeneration gain
Nriseon on op xn vdd pmos_lvt l=20n nfin=3       $ equal to Nriseop
Nfallop op on vss vss nmos_lvt l=20n nfin=2      $ small, less early fight
Nfallon on op vss vss nmos_lvt l=20n nfin=2      $ equal to Nfallop

* reset low while clk is low
Nresetop op clkb vss vss nmos_lvt l=20n nfin=1   $ minimum, 2 ns to reset
Nreseton on clkb vss vss nmos_lvt l=20n nfin=1   $ minimum
Nresetxp xp clkb vss vss nmos_lvt l=20n nfin=1   $ clears pair drain
Nresetxn xn clkb vss vss nmos_lvt l=20n nfin=1   $ clears pair drain

* active-low set and clear
Nsetn setb op vss vss nmos_lvt l=20n nfin=4      $ fast setb fall
Nsetp setb op vdd vdd pmos_lvt l=20n nfin=1      $ light load on op
Nclearn clearb on vss vss nmos_lvt l=20n nfin=4  $ equal to Nsetn
Nclearp clearb on vdd vdd pmos_lvt l=20n nfin=1  $ equal to Nsetp

* NAND SR latch
Nqp1 q setb vdd vdd pmos_lvt l=20n nfin=4        $ q rise into logic and wire
Nqp2 q qb vdd vdd pmos_lvt l=20n nfin=4          $ equal to Nqp1
Nqn1 q setb mid1 vss nmos_lvt l=20n nfin=6       $ stacked, q fall path
Nqn2 mid1 qb vss vss nmos_lvt l=20n nfin=6       $ stacked, q fall path
Nqbp1 qb clearb vdd vdd pmos_lvt l=20n nfin=4    $ qb rise starts q fall
Nqbp2 qb q vdd vdd pmos_lvt l=20n nfin=4         $ equal to Nqbp1
Nqbn1 qb clearb mid2 vss nmos_lvt l=20n nfin=2   $ qb fall not critical
Nqbn2 mid2 q vss vss nmos_lvt l=20n nfin=2       $ qb fall not critical

Cw_clkb clkb vss {0.15f*wire}
Cw_tail tail vss {0.15f*wire}
Cw_xp xp vss {0.15f*wire}
Cw_xn xn vss {0.15f*wire}
Cw_op op vss {0.15f*wire}
Cw_on on vss {0.15f*wire}
Cw_setb setb vss {0.15f*wire}
Cw_clearb clearb vss {0.15f*wire}
Cw_qb qb vss {0.15f*wire}
Cw_mid1 mid1 vss {0.15f*wire}
Cw_mid2 mid2 vss {0.15f*wire}
.ends strongarm
