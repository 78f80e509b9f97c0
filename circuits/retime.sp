* Count retime on ring phases p2 and p6

* Samples ref on one phase's clock and makes the capture clock pair (cp rises once per ref cycle).
* The clock comes from a level restorer like the counter's, so the capture lands a quarter period after the count moves at every corner.
.subckt retime_sync vdd vss clkn ref cp cn
* clock buffer
Np2 ck clkn vdd vdd pmos_lvt l=20n nfin=2    $ fast rising edge clocks the flop
Nn2 ck clkn vss vss nmos_lvt l=20n nfin=1    $ light on the restorer

* TSPC flop on ref
Np3 x1 ref vdd vdd pmos_lvt l=20n nfin=2  $ series pair pull-up
Np4 a ck x1 vdd pmos_lvt l=20n nfin=2     $ series pair pull-up
Nn3 a ref vss vss nmos_lvt l=20n nfin=1   $ single pull-down
Np5 b ck vdd vdd pmos_lvt l=20n nfin=1    $ precharge, half period
Nn4 b a x2 vss nmos_lvt l=20n nfin=3      $ fast discharge beats output glitch
Nn5 x2 ck vss vss nmos_lvt l=20n nfin=3   $ fast discharge beats output glitch
Np6 z b vdd vdd pmos_lvt l=20n nfin=2     $ drives clock buffer
Nn6 z ck x3 vss nmos_lvt l=20n nfin=1     $ weak series pull-down centres the capture
Nn7 x3 b vss vss nmos_lvt l=20n nfin=1     $ as Nn6

* capture clock pair
Np7 cp z vdd vdd pmos_lvt l=20n nfin=3    $ sharp capture edge
Nn8 cp z vss vss nmos_lvt l=20n nfin=3    $ sharp capture edge
Np8 cn cp vdd vdd pmos_lvt l=20n nfin=4   $ sharp capture edge
Nn9 cn cp vss vss nmos_lvt l=20n nfin=4   $ sharp capture edge
Cw_ck ck vss {0.15f*wire}
Cw_x1 x1 vss {0.15f*wire}
Cw_a a vss {0.15f*wire}
Cw_b b vss {0.15f*wire}
Cw_x2 x2 vss {0.15f*wire}
Cw_z z vss {0.15f*wire}
Cw_x3 x3 vss {0.15f*wire}
.ends retime_sync

* Static master-slave flop, q takes d on cp rising and holds for the whole ref cycle
.subckt retime_capture vdd vss cp cn d q
* master, open while cp low
Np1 d cp mx vdd pmos_lvt l=20n nfin=1       $ transmission gate
Nn1 d cn mx vss nmos_lvt l=20n nfin=1       $ transmission gate
Np2 mb mx vdd vdd pmos_lvt l=20n nfin=1     $ latch inverter
Nn2 mb mx vss vss nmos_lvt l=20n nfin=1     $ latch inverter
Np3 y1 mb vdd vdd pmos_lvt l=20n nfin=1     $ weak keeper
Np4 mx cn y1 vdd pmos_lvt l=20n nfin=1      $ weak keeper
Nn3 mx cp y2 vss nmos_lvt l=20n nfin=1      $ weak keeper
Nn4 y2 mb vss vss nmos_lvt l=20n nfin=1     $ weak keeper
* slave, open while cp high
Np5 mb cn sx vdd pmos_lvt l=20n nfin=1      $ transmission gate
Nn5 mb cp sx vss nmos_lvt l=20n nfin=1      $ transmission gate
Np6 q sx vdd vdd pmos_lvt l=20n nfin=2      $ output to logic
Nn6 q sx vss vss nmos_lvt l=20n nfin=2      $ output to logic
Np7 y3 q vdd vdd pmos_lvt l=20n nfin=1      $ weak keeper
Np8 sx cp y3 vdd pmos_lvt l=20n nfin=1      $ weak keeper
Nn7 sx cn y4 vss nmos_lvt l=20n nfin=1      $ weak keeper
Nn8 y4 q vss vss nmos_lvt l=20n nfin=1      $ weak keeper
Cw_mx mx vss {0.15f*wire}
Cw_mb mb vss {0.15f*wire}
Cw_sx sx vss {0.15f*wire}
Cw_y1 y1 vss {0.15f*wire}
Cw_y2 y2 vss {0.15f*wire}
Cw_y3 y3 vss {0.15f*wire}
Cw_y4 y4 vss {0.15f*wire}
.ends retime_capture

* Level restorer on p2 and p6, as in the counter: the ring phases swing only to the ring supply,
* so they drive NMOS pull-downs alone. Each side falls when its phase rises.
.subckt retime_restorer vdd vss p2 p6 p2n p6n
Nn1 p2n p2 vss vss nmos_lvt l=20n nfin=10 $ as the counter's, so the two clocks track
Nn2 p6n p6 vss vss nmos_lvt l=20n nfin=10 $ as Nn1
Np1 p2n p6n vdd vdd pmos_lvt l=20n nfin=1 $ minimum, the pull-downs win quickly
Np2 p6n p2n vdd vdd pmos_lvt l=20n nfin=1 $ as Np1
Cw_p2n p2n vss {0.15f*wire}
Cw_p6n p6n vss {0.15f*wire}
.ends retime_restorer

.subckt retime vdd vss ref p2 p6 q0 q1 q2 q3 q4 m0 m1 m2 m3 m4 n0 n1 n2 n3 n4
Xrestorer vdd vss p2 p6 p2n p6n retime_restorer

* count on p2 (cnt2)
Xsync2 vdd vss p2n ref cp2 cn2 retime_sync
Xcnt2_0 vdd vss cp2 cn2 q0 m0 retime_capture
Xcnt2_1 vdd vss cp2 cn2 q1 m1 retime_capture
Xcnt2_2 vdd vss cp2 cn2 q2 m2 retime_capture
Xcnt2_3 vdd vss cp2 cn2 q3 m3 retime_capture
Xcnt2_4 vdd vss cp2 cn2 q4 m4 retime_capture

* count on p6 (cnt6)
Xsync6 vdd vss p6n ref cp6 cn6 retime_sync
Xcnt6_0 vdd vss cp6 cn6 q0 n0 retime_capture
Xcnt6_1 vdd vss cp6 cn6 q1 n1 retime_capture
Xcnt6_2 vdd vss cp6 cn6 q2 n2 retime_capture
Xcnt6_3 vdd vss cp6 cn6 q3 n3 retime_capture
Xcnt6_4 vdd vss cp6 cn6 q4 n4 retime_capture

Cw_cp2 cp2 vss {0.15f*wire}
Cw_cn2 cn2 vss {0.15f*wire}
Cw_cp6 cp6 vss {0.15f*wire}
Cw_cn6 cn6 vss {0.15f*wire}
.ends retime
