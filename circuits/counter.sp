* 5-bit synchronous TSPC up-counter on ring phase p0

* TSPC flop, q follows d on ck rising
.subckt counter_flop vdd vss ck d q
* input stage, transparent while ck low
Np1 x1 d vdd vdd pmos_lvt l=20n nfin=2   $ series pair pull-up
Np2 a ck x1 vdd pmos_lvt l=20n nfin=2    $ series pair pull-up
Nn1 a d vss vss nmos_lvt l=20n nfin=1    $ single pull-down
* precharged stage
Np3 b ck vdd vdd pmos_lvt l=20n nfin=1   $ precharge, half period
Nn2 b a x2 vss nmos_lvt l=20n nfin=3     $ fast discharge beats output glitch
Nn3 x2 ck vss vss nmos_lvt l=20n nfin=3  $ fast discharge beats output glitch
* output stage, dynamic while ck low
Np4 z b vdd vdd pmos_lvt l=20n nfin=3    $ speeds slower falling count
Nn4 z ck x3 vss nmos_lvt l=20n nfin=2    $ series pair pull-down
Nn5 x3 b vss vss nmos_lvt l=20n nfin=2   $ series pair pull-down
* static buffer
Np5 q z vdd vdd pmos_lvt l=20n nfin=4    $ retime and carry loads
Nn6 q z vss vss nmos_lvt l=20n nfin=5    $ speeds slower falling count
Cw_x1 x1 vss {0.15f*wire}
Cw_a a vss {0.15f*wire}
Cw_b b vss {0.15f*wire}
Cw_x2 x2 vss {0.15f*wire}
Cw_z z vss {0.15f*wire}
Cw_x3 x3 vss {0.15f*wire}
.ends counter_flop

.subckt counter_inv vdd vss in out
Np1 out in vdd vdd pmos_lvt l=20n nfin=1 $ local logic load
Nn1 out in vss vss nmos_lvt l=20n nfin=1 $ local logic load
.ends counter_inv

.subckt counter_nand vdd vss a b out
Np1 out a vdd vdd pmos_lvt l=20n nfin=1  $ local logic load
Np2 out b vdd vdd pmos_lvt l=20n nfin=1  $ local logic load
Nn1 out a x1 vss nmos_lvt l=20n nfin=2   $ stack of two
Nn2 x1 b vss vss nmos_lvt l=20n nfin=2   $ stack of two
Cw_x1 x1 vss {0.15f*wire}
.ends counter_nand

* out = q xor c, as AOI22 on both polarities
.subckt counter_xor vdd vss q qb c cb out
Np1 x1 q vdd vdd pmos_lvt l=20n nfin=2   $ stack of two
Np2 x1 c vdd vdd pmos_lvt l=20n nfin=2   $ stack of two
Np3 out qb x1 vdd pmos_lvt l=20n nfin=2  $ stack of two
Np4 out cb x1 vdd pmos_lvt l=20n nfin=2  $ stack of two
Nn1 out q x2 vss nmos_lvt l=20n nfin=2   $ stack of two
Nn2 x2 c vss vss nmos_lvt l=20n nfin=2   $ stack of two
Nn3 out qb x3 vss nmos_lvt l=20n nfin=2  $ stack of two
Nn4 x3 cb vss vss nmos_lvt l=20n nfin=2  $ stack of two
Cw_x1 x1 vss {0.15f*wire}
Cw_x2 x2 vss {0.15f*wire}
Cw_x3 x3 vss {0.15f*wire}
.ends counter_xor

.subckt counter vdd vss clk clkb q0 q1 q2 q3 q4
* level restorer: the ring phases swing only to the ring supply, so they drive NMOS pull-downs
* alone and the cross-coupled PMOS see full-swing gates. Every device is fully off at rest.
Nn1 ckn clk vss vss nmos_lvt l=20n nfin=10 $ beats a 1-fin PMOS at 0.38 V of gate drive
Nn2 ckp clkb vss vss nmos_lvt l=20n nfin=10 $ as Nn1, equal load on the complementary phase
Np1 ckn ckp vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the pull-downs win quickly
Np2 ckp ckn vdd vdd pmos_lvt l=20n nfin=1 $ as Np1

* clock buffer
Np3 ck ckn vdd vdd pmos_lvt l=20n nfin=7  $ five flop clocks, fast rising edge
Nn3 ck ckn vss vss nmos_lvt l=20n nfin=4  $ light on ckn, whose rise is the slow edge

* count bits
Xbit0 vdd vss ck d0 q0 counter_flop
Xbit1 vdd vss ck d1 q1 counter_flop
Xbit2 vdd vss ck d2 q2 counter_flop
Xbit3 vdd vss ck d3 q3 counter_flop
Xbit4 vdd vss ck d4 q4 counter_flop

* complements
Xqb0 vdd vss q0 d0 counter_inv
Xqb1 vdd vss q1 qb1 counter_inv
Xqb2 vdd vss q2 qb2 counter_inv
Xqb3 vdd vss q3 qb3 counter_inv
Xqb4 vdd vss q4 qb4 counter_inv

* carry chain
Xcarry2 vdd vss q0 q1 cb2 counter_nand
Xc2 vdd vss cb2 c2 counter_inv
Xcarry3 vdd vss c2 q2 cb3 counter_nand
Xc3 vdd vss cb3 c3 counter_inv
Xcarry4 vdd vss c3 q3 cb4 counter_nand
Xc4 vdd vss cb4 c4 counter_inv

* toggle when every lower bit is one
Xnext1 vdd vss q1 qb1 q0 d0 d1 counter_xor
Xnext2 vdd vss q2 qb2 c2 cb2 d2 counter_xor
Xnext3 vdd vss q3 qb3 c3 cb3 d3 counter_xor
Xnext4 vdd vss q4 qb4 c4 cb4 d4 counter_xor

Cw_ckn ckn vss {0.15f*wire}
Cw_ckp ckp vss {0.15f*wire}
Cw_ck ck vss {0.15f*wire}
Cw_d0 d0 vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_d2 d2 vss {0.15f*wire}
Cw_d3 d3 vss {0.15f*wire}
Cw_d4 d4 vss {0.15f*wire}
Cw_qb1 qb1 vss {0.15f*wire}
Cw_qb2 qb2 vss {0.15f*wire}
Cw_qb3 qb3 vss {0.15f*wire}
Cw_qb4 qb4 vss {0.15f*wire}
Cw_cb2 cb2 vss {0.15f*wire}
Cw_c2 c2 vss {0.15f*wire}
Cw_cb3 cb3 vss {0.15f*wire}
Cw_c3 c3 vss {0.15f*wire}
Cw_cb4 cb4 vss {0.15f*wire}
Cw_c4 c4 vss {0.15f*wire}
.ends counter
