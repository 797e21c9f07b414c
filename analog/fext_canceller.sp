* FEXT canceller

.subckt fext_canceller left right sum lsign l0 l1 l2 l3 rsign r0 r1 r2 r3 vdd vss

* constant-gm bias, gm of Nb1 about 1/Rb
Nb1 vn vn vss vss nmos_lvt l=20n nfin=2 $ 15 uA a fin, the density of every mirror
Nb2 vp vn rb vss nmos_lvt l=20n nfin=8 $ K = 4
Rb rb vss {3600*res_scale} $ same kind as R_s, so the unit gm tracks 1/R_s
Nb3 vn vp vdd vdd pmos_lvt l=20n nfin=2 $ 1:1 pmos mirror
Nb4 vp vp vdd vdd pmos_lvt l=20n nfin=2 $ 1:1 pmos mirror

* start-up
* Nsu3 pulls vp low while vn sits at zero, so the zero-current state cannot hold.
Nsu1 start vn vdd vdd pmos_rvt l=20n nfin=1 $ weak pull-up, off once vn is up
Nsu2 start vn vss vss nmos_lvt l=20n nfin=4 $ overpowers Nsu1 once running
Nsu3 vp start vss vss nmos_lvt l=20n nfin=1 $ kick only, off in operation

* left sense follower and differentiator
Nlsf lfold left ls vss nmos_slvt l=20n nfin=32 $ low Vgs keeps the sink saturated at VDD/2, 0.5 fF on the pad
Nlsfb ls vn vss vss nmos_lvt l=20n nfin=16 $ 240 uA, above the peak capacitor current
Cld ls lx {15e-15*cap_scale} $ sets the gain, with the mirror ratio

* left capacitor current into a diode, subtract path
Nlxb lx vp vdd vdd pmos_lvt l=20n nfin=16 $ 240 uA, class-A headroom
Nlxd lx lx vss vss nmos_lvt l=20n nfin=16 $ mirror input, 8 LSB units

* left follower drain current folded into a diode, add path
Nlfb lfold vp vdd vdd pmos_lvt l=20n nfin=40 $ follower current plus the diode bias
Nlcg ly vss lfold vdd pmos_lvt l=20n nfin=24 $ wide, so the fold node takes the signal rather than Nfb
Nlyd ly ly vss vss nmos_lvt l=20n nfin=16 $ matches the subtract diode

* left code decode, sign 1 subtracts
Nlip lsb lsign vdd vdd pmos_lvt l=20n nfin=1 $ static code logic, minimum size
Nlin lsb lsign vss vss nmos_lvt l=20n nfin=1
Nlip0 lb0 l0 vdd vdd pmos_lvt l=20n nfin=1
Nlin0 lb0 l0 vss vss nmos_lvt l=20n nfin=1
Nlxp0a lex0_m lb0 vdd vdd pmos_lvt l=20n nfin=2
Nlxp0b lex0 lsb lex0_m vdd pmos_lvt l=20n nfin=2
Nlxn0a lex0 lb0 vss vss nmos_lvt l=20n nfin=1
Nlxn0b lex0 lsb vss vss nmos_lvt l=20n nfin=1
Nlyp0a ley0_m lb0 vdd vdd pmos_lvt l=20n nfin=2
Nlyp0b ley0 lsign ley0_m vdd pmos_lvt l=20n nfin=2
Nlyn0a ley0 lb0 vss vss nmos_lvt l=20n nfin=1
Nlyn0b ley0 lsign vss vss nmos_lvt l=20n nfin=1
Nlip1 lb1 l1 vdd vdd pmos_lvt l=20n nfin=1
Nlin1 lb1 l1 vss vss nmos_lvt l=20n nfin=1
Nlxp1a lex1_m lb1 vdd vdd pmos_lvt l=20n nfin=2
Nlxp1b lex1 lsb lex1_m vdd pmos_lvt l=20n nfin=2
Nlxn1a lex1 lb1 vss vss nmos_lvt l=20n nfin=1
Nlxn1b lex1 lsb vss vss nmos_lvt l=20n nfin=1
Nlyp1a ley1_m lb1 vdd vdd pmos_lvt l=20n nfin=2
Nlyp1b ley1 lsign ley1_m vdd pmos_lvt l=20n nfin=2
Nlyn1a ley1 lb1 vss vss nmos_lvt l=20n nfin=1
Nlyn1b ley1 lsign vss vss nmos_lvt l=20n nfin=1
Nlip2 lb2 l2 vdd vdd pmos_lvt l=20n nfin=1
Nlin2 lb2 l2 vss vss nmos_lvt l=20n nfin=1
Nlxp2a lex2_m lb2 vdd vdd pmos_lvt l=20n nfin=2
Nlxp2b lex2 lsb lex2_m vdd pmos_lvt l=20n nfin=2
Nlxn2a lex2 lb2 vss vss nmos_lvt l=20n nfin=1
Nlxn2b lex2 lsb vss vss nmos_lvt l=20n nfin=1
Nlyp2a ley2_m lb2 vdd vdd pmos_lvt l=20n nfin=2
Nlyp2b ley2 lsign ley2_m vdd pmos_lvt l=20n nfin=2
Nlyn2a ley2 lb2 vss vss nmos_lvt l=20n nfin=1
Nlyn2b ley2 lsign vss vss nmos_lvt l=20n nfin=1
Nlip3 lb3 l3 vdd vdd pmos_lvt l=20n nfin=1
Nlin3 lb3 l3 vss vss nmos_lvt l=20n nfin=1
Nlxp3a lex3_m lb3 vdd vdd pmos_lvt l=20n nfin=2
Nlxp3b lex3 lsb lex3_m vdd pmos_lvt l=20n nfin=2
Nlxn3a lex3 lb3 vss vss nmos_lvt l=20n nfin=1
Nlxn3b lex3 lsb vss vss nmos_lvt l=20n nfin=1
Nlyp3a ley3_m lb3 vdd vdd pmos_lvt l=20n nfin=2
Nlyp3b ley3 lsign ley3_m vdd pmos_lvt l=20n nfin=2
Nlyn3a ley3 lb3 vss vss nmos_lvt l=20n nfin=1
Nlyn3b ley3 lsign vss vss nmos_lvt l=20n nfin=1

* left signed binary output, source switched
Nlxo0 lout lx lxs0 vss nmos_lvt l=20n nfin=2 $ one LSB
Nlxs0 lxs0 lex0 vss vss nmos_lvt l=20n nfin=4 $ low degeneration
Nlyo0 lout ly lys0 vss nmos_lvt l=20n nfin=2 $ one LSB
Nlys0 lys0 ley0 vss vss nmos_lvt l=20n nfin=4 $ low degeneration
Nlxo1 lout lx lxs1 vss nmos_lvt l=20n nfin=4
Nlxs1 lxs1 lex1 vss vss nmos_lvt l=20n nfin=8 $ low degeneration
Nlyo1 lout ly lys1 vss nmos_lvt l=20n nfin=4
Nlys1 lys1 ley1 vss vss nmos_lvt l=20n nfin=8 $ low degeneration
Nlxo2 lout lx lxs2 vss nmos_lvt l=20n nfin=8
Nlxs2 lxs2 lex2 vss vss nmos_lvt l=20n nfin=16 $ low degeneration
Nlyo2 lout ly lys2 vss nmos_lvt l=20n nfin=8
Nlys2 lys2 ley2 vss vss nmos_lvt l=20n nfin=16 $ low degeneration
Nlxo3 lout lx lxs3 vss nmos_lvt l=20n nfin=16
Nlxs3 lxs3 lex3 vss vss nmos_lvt l=20n nfin=32 $ low degeneration
Nlyo3 lout ly lys3 vss nmos_lvt l=20n nfin=16
Nlys3 lys3 ley3 vss vss nmos_lvt l=20n nfin=32 $ low degeneration
Rlo vdd lout {600*res_scale} $ drop stays under 0.3 V at full code
Clc lout sum {500e-15*cap_scale} $ blocks the class-A bias from rx_in

* right sense follower and differentiator
Nrsf rfold right rs vss nmos_slvt l=20n nfin=32 $ low Vgs keeps the sink saturated at VDD/2, 0.5 fF on the pad
Nrsfb rs vn vss vss nmos_lvt l=20n nfin=16 $ 240 uA, above the peak capacitor current
Crd rs rx {15e-15*cap_scale} $ sets the gain, with the mirror ratio

* right capacitor current into a diode, subtract path
Nrxb rx vp vdd vdd pmos_lvt l=20n nfin=16 $ 240 uA, class-A headroom
Nrxd rx rx vss vss nmos_lvt l=20n nfin=16 $ mirror input, 8 LSB units

* right follower drain current folded into a diode, add path
Nrfb rfold vp vdd vdd pmos_lvt l=20n nfin=40 $ follower current plus the diode bias
Nrcg ry vss rfold vdd pmos_lvt l=20n nfin=24 $ wide, so the fold node takes the signal rather than Nfb
Nryd ry ry vss vss nmos_lvt l=20n nfin=16 $ matches the subtract diode

* right code decode, sign 1 subtracts
Nrip rsb rsign vdd vdd pmos_lvt l=20n nfin=1 $ static code logic, minimum size
Nrin rsb rsign vss vss nmos_lvt l=20n nfin=1
Nrip0 rb0 r0 vdd vdd pmos_lvt l=20n nfin=1
Nrin0 rb0 r0 vss vss nmos_lvt l=20n nfin=1
Nrxp0a rex0_m rb0 vdd vdd pmos_lvt l=20n nfin=2
Nrxp0b rex0 rsb rex0_m vdd pmos_lvt l=20n nfin=2
Nrxn0a rex0 rb0 vss vss nmos_lvt l=20n nfin=1
Nrxn0b rex0 rsb vss vss nmos_lvt l=20n nfin=1
Nryp0a rey0_m rb0 vdd vdd pmos_lvt l=20n nfin=2
Nryp0b rey0 rsign rey0_m vdd pmos_lvt l=20n nfin=2
Nryn0a rey0 rb0 vss vss nmos_lvt l=20n nfin=1
Nryn0b rey0 rsign vss vss nmos_lvt l=20n nfin=1
Nrip1 rb1 r1 vdd vdd pmos_lvt l=20n nfin=1
Nrin1 rb1 r1 vss vss nmos_lvt l=20n nfin=1
Nrxp1a rex1_m rb1 vdd vdd pmos_lvt l=20n nfin=2
Nrxp1b rex1 rsb rex1_m vdd pmos_lvt l=20n nfin=2
Nrxn1a rex1 rb1 vss vss nmos_lvt l=20n nfin=1
Nrxn1b rex1 rsb vss vss nmos_lvt l=20n nfin=1
Nryp1a rey1_m rb1 vdd vdd pmos_lvt l=20n nfin=2
Nryp1b rey1 rsign rey1_m vdd pmos_lvt l=20n nfin=2
Nryn1a rey1 rb1 vss vss nmos_lvt l=20n nfin=1
Nryn1b rey1 rsign vss vss nmos_lvt l=20n nfin=1
Nrip2 rb2 r2 vdd vdd pmos_lvt l=20n nfin=1
Nrin2 rb2 r2 vss vss nmos_lvt l=20n nfin=1
Nrxp2a rex2_m rb2 vdd vdd pmos_lvt l=20n nfin=2
Nrxp2b rex2 rsb rex2_m vdd pmos_lvt l=20n nfin=2
Nrxn2a rex2 rb2 vss vss nmos_lvt l=20n nfin=1
Nrxn2b rex2 rsb vss vss nmos_lvt l=20n nfin=1
Nryp2a rey2_m rb2 vdd vdd pmos_lvt l=20n nfin=2
Nryp2b rey2 rsign rey2_m vdd pmos_lvt l=20n nfin=2
Nryn2a rey2 rb2 vss vss nmos_lvt l=20n nfin=1
Nryn2b rey2 rsign vss vss nmos_lvt l=20n nfin=1
Nrip3 rb3 r3 vdd vdd pmos_lvt l=20n nfin=1
Nrin3 rb3 r3 vss vss nmos_lvt l=20n nfin=1
Nrxp3a rex3_m rb3 vdd vdd pmos_lvt l=20n nfin=2
Nrxp3b rex3 rsb rex3_m vdd pmos_lvt l=20n nfin=2
Nrxn3a rex3 rb3 vss vss nmos_lvt l=20n nfin=1
Nrxn3b rex3 rsb vss vss nmos_lvt l=20n nfin=1
Nryp3a rey3_m rb3 vdd vdd pmos_lvt l=20n nfin=2
Nryp3b rey3 rsign rey3_m vdd pmos_lvt l=20n nfin=2
Nryn3a rey3 rb3 vss vss nmos_lvt l=20n nfin=1
Nryn3b rey3 rsign vss vss nmos_lvt l=20n nfin=1

* right signed binary output, source switched
Nrxo0 rout rx rxs0 vss nmos_lvt l=20n nfin=2 $ one LSB
Nrxs0 rxs0 rex0 vss vss nmos_lvt l=20n nfin=4 $ low degeneration
Nryo0 rout ry rys0 vss nmos_lvt l=20n nfin=2 $ one LSB
Nrys0 rys0 rey0 vss vss nmos_lvt l=20n nfin=4 $ low degeneration
Nrxo1 rout rx rxs1 vss nmos_lvt l=20n nfin=4
Nrxs1 rxs1 rex1 vss vss nmos_lvt l=20n nfin=8 $ low degeneration
Nryo1 rout ry rys1 vss nmos_lvt l=20n nfin=4
Nrys1 rys1 rey1 vss vss nmos_lvt l=20n nfin=8 $ low degeneration
Nrxo2 rout rx rxs2 vss nmos_lvt l=20n nfin=8
Nrxs2 rxs2 rex2 vss vss nmos_lvt l=20n nfin=16 $ low degeneration
Nryo2 rout ry rys2 vss nmos_lvt l=20n nfin=8
Nrys2 rys2 rey2 vss vss nmos_lvt l=20n nfin=16 $ low degeneration
Nrxo3 rout rx rxs3 vss nmos_lvt l=20n nfin=16
Nrxs3 rxs3 rex3 vss vss nmos_lvt l=20n nfin=32 $ low degeneration
Nryo3 rout ry rys3 vss nmos_lvt l=20n nfin=16
Nrys3 rys3 rey3 vss vss nmos_lvt l=20n nfin=32 $ low degeneration
Rro vdd rout {600*res_scale} $ drop stays under 0.3 V at full code
Crc rout sum {500e-15*cap_scale} $ blocks the class-A bias from rx_in

* wire loads
Cw_vn vn vss {0.15e-15*cap_scale*wire_scale}
Cw_vp vp vss {0.15e-15*cap_scale*wire_scale}
Cw_rb rb vss {0.15e-15*cap_scale*wire_scale}
Cw_start start vss {0.15e-15*cap_scale*wire_scale}
Cw_lfold lfold vss {0.15e-15*cap_scale*wire_scale}
Cw_ls ls vss {0.15e-15*cap_scale*wire_scale}
Cw_lx lx vss {0.15e-15*cap_scale*wire_scale}
Cw_ly ly vss {0.15e-15*cap_scale*wire_scale}
Cw_lsb lsb vss {0.15e-15*cap_scale*wire_scale}
Cw_lout lout vss {0.15e-15*cap_scale*wire_scale}
Cw_lb0 lb0 vss {0.15e-15*cap_scale*wire_scale}
Cw_lxs0 lxs0 vss {0.15e-15*cap_scale*wire_scale}
Cw_lys0 lys0 vss {0.15e-15*cap_scale*wire_scale}
Cw_lex0 lex0 vss {0.15e-15*cap_scale*wire_scale}
Cw_lex0_m lex0_m vss {0.15e-15*cap_scale*wire_scale}
Cw_ley0 ley0 vss {0.15e-15*cap_scale*wire_scale}
Cw_ley0_m ley0_m vss {0.15e-15*cap_scale*wire_scale}
Cw_lb1 lb1 vss {0.15e-15*cap_scale*wire_scale}
Cw_lxs1 lxs1 vss {0.15e-15*cap_scale*wire_scale}
Cw_lys1 lys1 vss {0.15e-15*cap_scale*wire_scale}
Cw_lex1 lex1 vss {0.15e-15*cap_scale*wire_scale}
Cw_lex1_m lex1_m vss {0.15e-15*cap_scale*wire_scale}
Cw_ley1 ley1 vss {0.15e-15*cap_scale*wire_scale}
Cw_ley1_m ley1_m vss {0.15e-15*cap_scale*wire_scale}
Cw_lb2 lb2 vss {0.15e-15*cap_scale*wire_scale}
Cw_lxs2 lxs2 vss {0.15e-15*cap_scale*wire_scale}
Cw_lys2 lys2 vss {0.15e-15*cap_scale*wire_scale}
Cw_lex2 lex2 vss {0.15e-15*cap_scale*wire_scale}
Cw_lex2_m lex2_m vss {0.15e-15*cap_scale*wire_scale}
Cw_ley2 ley2 vss {0.15e-15*cap_scale*wire_scale}
Cw_ley2_m ley2_m vss {0.15e-15*cap_scale*wire_scale}
Cw_lb3 lb3 vss {0.15e-15*cap_scale*wire_scale}
Cw_lxs3 lxs3 vss {0.15e-15*cap_scale*wire_scale}
Cw_lys3 lys3 vss {0.15e-15*cap_scale*wire_scale}
Cw_lex3 lex3 vss {0.15e-15*cap_scale*wire_scale}
Cw_lex3_m lex3_m vss {0.15e-15*cap_scale*wire_scale}
Cw_ley3 ley3 vss {0.15e-15*cap_scale*wire_scale}
Cw_ley3_m ley3_m vss {0.15e-15*cap_scale*wire_scale}
Cw_rfold rfold vss {0.15e-15*cap_scale*wire_scale}
Cw_rs rs vss {0.15e-15*cap_scale*wire_scale}
Cw_rx rx vss {0.15e-15*cap_scale*wire_scale}
Cw_ry ry vss {0.15e-15*cap_scale*wire_scale}
Cw_rsb rsb vss {0.15e-15*cap_scale*wire_scale}
Cw_rout rout vss {0.15e-15*cap_scale*wire_scale}
Cw_rb0 rb0 vss {0.15e-15*cap_scale*wire_scale}
Cw_rxs0 rxs0 vss {0.15e-15*cap_scale*wire_scale}
Cw_rys0 rys0 vss {0.15e-15*cap_scale*wire_scale}
Cw_rex0 rex0 vss {0.15e-15*cap_scale*wire_scale}
Cw_rex0_m rex0_m vss {0.15e-15*cap_scale*wire_scale}
Cw_rey0 rey0 vss {0.15e-15*cap_scale*wire_scale}
Cw_rey0_m rey0_m vss {0.15e-15*cap_scale*wire_scale}
Cw_rb1 rb1 vss {0.15e-15*cap_scale*wire_scale}
Cw_rxs1 rxs1 vss {0.15e-15*cap_scale*wire_scale}
Cw_rys1 rys1 vss {0.15e-15*cap_scale*wire_scale}
Cw_rex1 rex1 vss {0.15e-15*cap_scale*wire_scale}
Cw_rex1_m rex1_m vss {0.15e-15*cap_scale*wire_scale}
Cw_rey1 rey1 vss {0.15e-15*cap_scale*wire_scale}
Cw_rey1_m rey1_m vss {0.15e-15*cap_scale*wire_scale}
Cw_rb2 rb2 vss {0.15e-15*cap_scale*wire_scale}
Cw_rxs2 rxs2 vss {0.15e-15*cap_scale*wire_scale}
Cw_rys2 rys2 vss {0.15e-15*cap_scale*wire_scale}
Cw_rex2 rex2 vss {0.15e-15*cap_scale*wire_scale}
Cw_rex2_m rex2_m vss {0.15e-15*cap_scale*wire_scale}
Cw_rey2 rey2 vss {0.15e-15*cap_scale*wire_scale}
Cw_rey2_m rey2_m vss {0.15e-15*cap_scale*wire_scale}
Cw_rb3 rb3 vss {0.15e-15*cap_scale*wire_scale}
Cw_rxs3 rxs3 vss {0.15e-15*cap_scale*wire_scale}
Cw_rys3 rys3 vss {0.15e-15*cap_scale*wire_scale}
Cw_rex3 rex3 vss {0.15e-15*cap_scale*wire_scale}
Cw_rex3_m rex3_m vss {0.15e-15*cap_scale*wire_scale}
Cw_rey3 rey3 vss {0.15e-15*cap_scale*wire_scale}
Cw_rey3_m rey3_m vss {0.15e-15*cap_scale*wire_scale}
Cw_sum sum vss {1e-15*cap_scale*wire_scale}
.ends fext_canceller
