* Dither delay on the TDC and retime copy of ref

* One unit of switched load on the ramp. The switch sits on the bottom plate, so it keeps its full
* gate drive at every level of the ramp, and an off cell floats with the ramp.
.subckt ref_dither_cell vss ramp gate
Cunit ramp plate {6f*cscale}                          $ one code step, about 2.6 ps at tt
Nswitch plate gate vss vss nmos_lvt l=20n nfin=3      $ RC near 10 ps against the ramp
Cw_plate plate vss {0.15f*wire}
.ends ref_dither_cell

.subckt ref_dither vdd vss in out d0 d1 d2 d3 d4 d5

* ramp driver
Ndriven ramp in vss vss nmos_lvt l=20n nfin=20   $ sets the step per cell and the thermal jitter
Ndrivep ramp in vdd vdd pmos_lvt l=20n nfin=24   $ falling edge about as slow as the rising one
Cfixed ramp vss {75f*cscale}                     $ keeps code 0 on the linear part of the curve

* unit cells, 2^k on bit k, so the parasitics scale with the weight
Xcell0_0 vss ramp switch0 ref_dither_cell
Xcell1_0 vss ramp switch1 ref_dither_cell
Xcell1_1 vss ramp switch1 ref_dither_cell
Xcell2_0 vss ramp switch2 ref_dither_cell
Xcell2_1 vss ramp switch2 ref_dither_cell
Xcell2_2 vss ramp switch2 ref_dither_cell
Xcell2_3 vss ramp switch2 ref_dither_cell
Xcell3_0 vss ramp switch3 ref_dither_cell
Xcell3_1 vss ramp switch3 ref_dither_cell
Xcell3_2 vss ramp switch3 ref_dither_cell
Xcell3_3 vss ramp switch3 ref_dither_cell
Xcell3_4 vss ramp switch3 ref_dither_cell
Xcell3_5 vss ramp switch3 ref_dither_cell
Xcell3_6 vss ramp switch3 ref_dither_cell
Xcell3_7 vss ramp switch3 ref_dither_cell
Xcell4_0 vss ramp switch4 ref_dither_cell
Xcell4_1 vss ramp switch4 ref_dither_cell
Xcell4_2 vss ramp switch4 ref_dither_cell
Xcell4_3 vss ramp switch4 ref_dither_cell
Xcell4_4 vss ramp switch4 ref_dither_cell
Xcell4_5 vss ramp switch4 ref_dither_cell
Xcell4_6 vss ramp switch4 ref_dither_cell
Xcell4_7 vss ramp switch4 ref_dither_cell
Xcell4_8 vss ramp switch4 ref_dither_cell
Xcell4_9 vss ramp switch4 ref_dither_cell
Xcell4_10 vss ramp switch4 ref_dither_cell
Xcell4_11 vss ramp switch4 ref_dither_cell
Xcell4_12 vss ramp switch4 ref_dither_cell
Xcell4_13 vss ramp switch4 ref_dither_cell
Xcell4_14 vss ramp switch4 ref_dither_cell
Xcell4_15 vss ramp switch4 ref_dither_cell
Xcell5_0 vss ramp switch5 ref_dither_cell
Xcell5_1 vss ramp switch5 ref_dither_cell
Xcell5_2 vss ramp switch5 ref_dither_cell
Xcell5_3 vss ramp switch5 ref_dither_cell
Xcell5_4 vss ramp switch5 ref_dither_cell
Xcell5_5 vss ramp switch5 ref_dither_cell
Xcell5_6 vss ramp switch5 ref_dither_cell
Xcell5_7 vss ramp switch5 ref_dither_cell
Xcell5_8 vss ramp switch5 ref_dither_cell
Xcell5_9 vss ramp switch5 ref_dither_cell
Xcell5_10 vss ramp switch5 ref_dither_cell
Xcell5_11 vss ramp switch5 ref_dither_cell
Xcell5_12 vss ramp switch5 ref_dither_cell
Xcell5_13 vss ramp switch5 ref_dither_cell
Xcell5_14 vss ramp switch5 ref_dither_cell
Xcell5_15 vss ramp switch5 ref_dither_cell
Xcell5_16 vss ramp switch5 ref_dither_cell
Xcell5_17 vss ramp switch5 ref_dither_cell
Xcell5_18 vss ramp switch5 ref_dither_cell
Xcell5_19 vss ramp switch5 ref_dither_cell
Xcell5_20 vss ramp switch5 ref_dither_cell
Xcell5_21 vss ramp switch5 ref_dither_cell
Xcell5_22 vss ramp switch5 ref_dither_cell
Xcell5_23 vss ramp switch5 ref_dither_cell
Xcell5_24 vss ramp switch5 ref_dither_cell
Xcell5_25 vss ramp switch5 ref_dither_cell
Xcell5_26 vss ramp switch5 ref_dither_cell
Xcell5_27 vss ramp switch5 ref_dither_cell
Xcell5_28 vss ramp switch5 ref_dither_cell
Xcell5_29 vss ramp switch5 ref_dither_cell
Xcell5_30 vss ramp switch5 ref_dither_cell
Xcell5_31 vss ramp switch5 ref_dither_cell

* restoring chain
* The first stage crosses its threshold slowly, so its noise divided by the ramp slope is jitter
* of the same order as the driver's. Its size and the capacitor on its output narrow that noise.
Nrestore1n restore1 ramp vss vss nmos_lvt l=20n nfin=20   $ gain and low noise at the slow crossing
Nrestore1p restore1 ramp vdd vdd pmos_lvt l=20n nfin=30   $ crossing near half supply
Crestore1 restore1 vss {24f*cscale}                       $ noise bandwidth of the first stage
Nrestore2n restore2 restore1 vss vss nmos_lvt l=20n nfin=14  $ fan-out two to the output stage
Nrestore2p restore2 restore1 vdd vdd pmos_lvt l=20n nfin=20  $ fan-out two to the output stage
Noutn out restore2 vss vss nmos_lvt l=20n nfin=20        $ 8 StrongARM and 2 retime clocks under 15 ps at ss
Noutp out restore2 vdd vdd pmos_lvt l=20n nfin=28        $ weaker holes

* Latch enable, high while out is high. The ramp is low and settled then, so a switch that
* changes finds its plate at vss and the ramp does not move.
Nopenbn openb out vss vss nmos_lvt l=20n nfin=1   $ light on out
Nopenbp openb out vdd vdd pmos_lvt l=20n nfin=1   $ light on out
Nopenn open openb vss vss nmos_lvt l=20n nfin=4   $ drives six latches
Nopenp open openb vdd vdd pmos_lvt l=20n nfin=4   $ drives six latches

* code latch, bit 0
Nin0p1 pullup0 d0 vdd vdd pmos_lvt l=20n nfin=2         $ light on the kit buffer
Nin0p2 store0 openb pullup0 vdd pmos_lvt l=20n nfin=2   $ series pair
Nin0n2 store0 open pulldown0 vss nmos_lvt l=20n nfin=2  $ series pair
Nin0n1 pulldown0 d0 vss vss nmos_lvt l=20n nfin=2       $ light on the kit buffer
Nout0p switch0 store0 vdd vdd pmos_lvt l=20n nfin=2     $ settles within the high phase
Nout0n switch0 store0 vss vss nmos_lvt l=20n nfin=2     $ settles within the high phase
Nkeep0p1 keepup0 switch0 vdd vdd pmos_lvt l=20n nfin=1    $ keeper
Nkeep0p2 store0 open keepup0 vdd pmos_lvt l=20n nfin=1    $ keeper
Nkeep0n2 store0 openb keepdown0 vss nmos_lvt l=20n nfin=1 $ keeper
Nkeep0n1 keepdown0 switch0 vss vss nmos_lvt l=20n nfin=1  $ keeper

* code latch, bit 1
Nin1p1 pullup1 d1 vdd vdd pmos_lvt l=20n nfin=2         $ light on the kit buffer
Nin1p2 store1 openb pullup1 vdd pmos_lvt l=20n nfin=2   $ series pair
Nin1n2 store1 open pulldown1 vss nmos_lvt l=20n nfin=2  $ series pair
Nin1n1 pulldown1 d1 vss vss nmos_lvt l=20n nfin=2       $ light on the kit buffer
Nout1p switch1 store1 vdd vdd pmos_lvt l=20n nfin=2     $ settles within the high phase
Nout1n switch1 store1 vss vss nmos_lvt l=20n nfin=2     $ settles within the high phase
Nkeep1p1 keepup1 switch1 vdd vdd pmos_lvt l=20n nfin=1    $ keeper
Nkeep1p2 store1 open keepup1 vdd pmos_lvt l=20n nfin=1    $ keeper
Nkeep1n2 store1 openb keepdown1 vss nmos_lvt l=20n nfin=1 $ keeper
Nkeep1n1 keepdown1 switch1 vss vss nmos_lvt l=20n nfin=1  $ keeper

* code latch, bit 2
Nin2p1 pullup2 d2 vdd vdd pmos_lvt l=20n nfin=2         $ light on the kit buffer
Nin2p2 store2 openb pullup2 vdd pmos_lvt l=20n nfin=2   $ series pair
Nin2n2 store2 open pulldown2 vss nmos_lvt l=20n nfin=2  $ series pair
Nin2n1 pulldown2 d2 vss vss nmos_lvt l=20n nfin=2       $ light on the kit buffer
Nout2p switch2 store2 vdd vdd pmos_lvt l=20n nfin=2     $ settles within the high phase
Nout2n switch2 store2 vss vss nmos_lvt l=20n nfin=2     $ settles within the high phase
Nkeep2p1 keepup2 switch2 vdd vdd pmos_lvt l=20n nfin=1    $ keeper
Nkeep2p2 store2 open keepup2 vdd pmos_lvt l=20n nfin=1    $ keeper
Nkeep2n2 store2 openb keepdown2 vss nmos_lvt l=20n nfin=1 $ keeper
Nkeep2n1 keepdown2 switch2 vss vss nmos_lvt l=20n nfin=1  $ keeper

* code latch, bit 3
Nin3p1 pullup3 d3 vdd vdd pmos_lvt l=20n nfin=2         $ light on the kit buffer
Nin3p2 store3 openb pullup3 vdd pmos_lvt l=20n nfin=2   $ series pair
Nin3n2 store3 open pulldown3 vss nmos_lvt l=20n nfin=2  $ series pair
Nin3n1 pulldown3 d3 vss vss nmos_lvt l=20n nfin=2       $ light on the kit buffer
Nout3p switch3 store3 vdd vdd pmos_lvt l=20n nfin=3     $ 8 switch gates within the high phase
Nout3n switch3 store3 vss vss nmos_lvt l=20n nfin=3     $ 8 switch gates within the high phase
Nkeep3p1 keepup3 switch3 vdd vdd pmos_lvt l=20n nfin=1    $ keeper
Nkeep3p2 store3 open keepup3 vdd pmos_lvt l=20n nfin=1    $ keeper
Nkeep3n2 store3 openb keepdown3 vss nmos_lvt l=20n nfin=1 $ keeper
Nkeep3n1 keepdown3 switch3 vss vss nmos_lvt l=20n nfin=1  $ keeper

* code latch, bit 4
Nin4p1 pullup4 d4 vdd vdd pmos_lvt l=20n nfin=2         $ light on the kit buffer
Nin4p2 store4 openb pullup4 vdd pmos_lvt l=20n nfin=2   $ series pair
Nin4n2 store4 open pulldown4 vss nmos_lvt l=20n nfin=2  $ series pair
Nin4n1 pulldown4 d4 vss vss nmos_lvt l=20n nfin=2       $ light on the kit buffer
Nout4p switch4 store4 vdd vdd pmos_lvt l=20n nfin=6     $ 16 switch gates within the high phase
Nout4n switch4 store4 vss vss nmos_lvt l=20n nfin=6     $ 16 switch gates within the high phase
Nkeep4p1 keepup4 switch4 vdd vdd pmos_lvt l=20n nfin=1    $ keeper
Nkeep4p2 store4 open keepup4 vdd pmos_lvt l=20n nfin=1    $ keeper
Nkeep4n2 store4 openb keepdown4 vss nmos_lvt l=20n nfin=1 $ keeper
Nkeep4n1 keepdown4 switch4 vss vss nmos_lvt l=20n nfin=1  $ keeper

* code latch, bit 5
Nin5p1 pullup5 d5 vdd vdd pmos_lvt l=20n nfin=2         $ light on the kit buffer
Nin5p2 store5 openb pullup5 vdd pmos_lvt l=20n nfin=2   $ series pair
Nin5n2 store5 open pulldown5 vss nmos_lvt l=20n nfin=2  $ series pair
Nin5n1 pulldown5 d5 vss vss nmos_lvt l=20n nfin=2       $ light on the kit buffer
Nout5p switch5 store5 vdd vdd pmos_lvt l=20n nfin=12     $ 32 switch gates within the high phase
Nout5n switch5 store5 vss vss nmos_lvt l=20n nfin=12     $ 32 switch gates within the high phase
Nkeep5p1 keepup5 switch5 vdd vdd pmos_lvt l=20n nfin=1    $ keeper
Nkeep5p2 store5 open keepup5 vdd pmos_lvt l=20n nfin=1    $ keeper
Nkeep5n2 store5 openb keepdown5 vss nmos_lvt l=20n nfin=1 $ keeper
Nkeep5n1 keepdown5 switch5 vss vss nmos_lvt l=20n nfin=1  $ keeper

Cw_ramp ramp vss {0.15f*wire}
Cw_restore1 restore1 vss {0.15f*wire}
Cw_restore2 restore2 vss {0.15f*wire}
Cw_openb openb vss {0.15f*wire}
Cw_open open vss {0.15f*wire}
Cw_pullup0 pullup0 vss {0.15f*wire}
Cw_pulldown0 pulldown0 vss {0.15f*wire}
Cw_store0 store0 vss {0.15f*wire}
Cw_switch0 switch0 vss {0.15f*wire}
Cw_keepup0 keepup0 vss {0.15f*wire}
Cw_keepdown0 keepdown0 vss {0.15f*wire}
Cw_pullup1 pullup1 vss {0.15f*wire}
Cw_pulldown1 pulldown1 vss {0.15f*wire}
Cw_store1 store1 vss {0.15f*wire}
Cw_switch1 switch1 vss {0.15f*wire}
Cw_keepup1 keepup1 vss {0.15f*wire}
Cw_keepdown1 keepdown1 vss {0.15f*wire}
Cw_pullup2 pullup2 vss {0.15f*wire}
Cw_pulldown2 pulldown2 vss {0.15f*wire}
Cw_store2 store2 vss {0.15f*wire}
Cw_switch2 switch2 vss {0.15f*wire}
Cw_keepup2 keepup2 vss {0.15f*wire}
Cw_keepdown2 keepdown2 vss {0.15f*wire}
Cw_pullup3 pullup3 vss {0.15f*wire}
Cw_pulldown3 pulldown3 vss {0.15f*wire}
Cw_store3 store3 vss {0.15f*wire}
Cw_switch3 switch3 vss {0.15f*wire}
Cw_keepup3 keepup3 vss {0.15f*wire}
Cw_keepdown3 keepdown3 vss {0.15f*wire}
Cw_pullup4 pullup4 vss {0.15f*wire}
Cw_pulldown4 pulldown4 vss {0.15f*wire}
Cw_store4 store4 vss {0.15f*wire}
Cw_switch4 switch4 vss {0.15f*wire}
Cw_keepup4 keepup4 vss {0.15f*wire}
Cw_keepdown4 keepdown4 vss {0.15f*wire}
Cw_pullup5 pullup5 vss {0.15f*wire}
Cw_pulldown5 pulldown5 vss {0.15f*wire}
Cw_store5 store5 vss {0.15f*wire}
Cw_switch5 switch5 vss {0.15f*wire}
Cw_keepup5 keepup5 vss {0.15f*wire}
Cw_keepdown5 keepdown5 vss {0.15f*wire}
.ends ref_dither
