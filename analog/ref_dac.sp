* Reference ladder DAC

.subckt ref_dac n0 n1 n2 n3 n4 n5 out vdd vss

* ladder, 128 units of 39.06 ohm, taps 64..127 used
Rbot t64 vss {2500*res_scale} $ 64 units below the lowest tap
R64 t65 t64 {39.0625*res_scale}
R65 t66 t65 {39.0625*res_scale}
R66 t67 t66 {39.0625*res_scale}
R67 t68 t67 {39.0625*res_scale}
R68 t69 t68 {39.0625*res_scale}
R69 t70 t69 {39.0625*res_scale}
R70 t71 t70 {39.0625*res_scale}
R71 t72 t71 {39.0625*res_scale}
R72 t73 t72 {39.0625*res_scale}
R73 t74 t73 {39.0625*res_scale}
R74 t75 t74 {39.0625*res_scale}
R75 t76 t75 {39.0625*res_scale}
R76 t77 t76 {39.0625*res_scale}
R77 t78 t77 {39.0625*res_scale}
R78 t79 t78 {39.0625*res_scale}
R79 t80 t79 {39.0625*res_scale}
R80 t81 t80 {39.0625*res_scale}
R81 t82 t81 {39.0625*res_scale}
R82 t83 t82 {39.0625*res_scale}
R83 t84 t83 {39.0625*res_scale}
R84 t85 t84 {39.0625*res_scale}
R85 t86 t85 {39.0625*res_scale}
R86 t87 t86 {39.0625*res_scale}
R87 t88 t87 {39.0625*res_scale}
R88 t89 t88 {39.0625*res_scale}
R89 t90 t89 {39.0625*res_scale}
R90 t91 t90 {39.0625*res_scale}
R91 t92 t91 {39.0625*res_scale}
R92 t93 t92 {39.0625*res_scale}
R93 t94 t93 {39.0625*res_scale}
R94 t95 t94 {39.0625*res_scale}
R95 t96 t95 {39.0625*res_scale}
R96 t97 t96 {39.0625*res_scale}
R97 t98 t97 {39.0625*res_scale}
R98 t99 t98 {39.0625*res_scale}
R99 t100 t99 {39.0625*res_scale}
R100 t101 t100 {39.0625*res_scale}
R101 t102 t101 {39.0625*res_scale}
R102 t103 t102 {39.0625*res_scale}
R103 t104 t103 {39.0625*res_scale}
R104 t105 t104 {39.0625*res_scale}
R105 t106 t105 {39.0625*res_scale}
R106 t107 t106 {39.0625*res_scale}
R107 t108 t107 {39.0625*res_scale}
R108 t109 t108 {39.0625*res_scale}
R109 t110 t109 {39.0625*res_scale}
R110 t111 t110 {39.0625*res_scale}
R111 t112 t111 {39.0625*res_scale}
R112 t113 t112 {39.0625*res_scale}
R113 t114 t113 {39.0625*res_scale}
R114 t115 t114 {39.0625*res_scale}
R115 t116 t115 {39.0625*res_scale}
R116 t117 t116 {39.0625*res_scale}
R117 t118 t117 {39.0625*res_scale}
R118 t119 t118 {39.0625*res_scale}
R119 t120 t119 {39.0625*res_scale}
R120 t121 t120 {39.0625*res_scale}
R121 t122 t121 {39.0625*res_scale}
R122 t123 t122 {39.0625*res_scale}
R123 t124 t123 {39.0625*res_scale}
R124 t125 t124 {39.0625*res_scale}
R125 t126 t125 {39.0625*res_scale}
R126 t127 t126 {39.0625*res_scale}
Rtop vdd t127 {39.0625*res_scale} $ 5 kohm total, 98 uW at tt

* code inverters
Np_i0 nb0 n0 vdd vdd pmos_lvt l=20n nfin=1
Nn_i0 nb0 n0 vss vss nmos_lvt l=20n nfin=1
Np_i1 nb1 n1 vdd vdd pmos_lvt l=20n nfin=1
Nn_i1 nb1 n1 vss vss nmos_lvt l=20n nfin=1
Np_i2 nb2 n2 vdd vdd pmos_lvt l=20n nfin=1
Nn_i2 nb2 n2 vss vss nmos_lvt l=20n nfin=1
Np_i3 nb3 n3 vdd vdd pmos_lvt l=20n nfin=1
Nn_i3 nb3 n3 vss vss nmos_lvt l=20n nfin=1
Np_i4 nb4 n4 vdd vdd pmos_lvt l=20n nfin=1
Nn_i4 nb4 n4 vss vss nmos_lvt l=20n nfin=1
Np_i5 nb5 n5 vdd vdd pmos_lvt l=20n nfin=1
Nn_i5 nb5 n5 vss vss nmos_lvt l=20n nfin=1

* predecode, active low
Np_pl0a pl0 nb0 vdd vdd pmos_lvt l=20n nfin=1
Np_pl0b pl0 nb1 vdd vdd pmos_lvt l=20n nfin=1
Np_pl0c pl0 nb2 vdd vdd pmos_lvt l=20n nfin=1
Nn_pl0a pl0 nb0 pl0_1 vss nmos_lvt l=20n nfin=2 $ NAND3 stack
Nn_pl0b pl0_1 nb1 pl0_2 vss nmos_lvt l=20n nfin=2
Nn_pl0c pl0_2 nb2 vss vss nmos_lvt l=20n nfin=2
Np_pl1a pl1 n0 vdd vdd pmos_lvt l=20n nfin=1
Np_pl1b pl1 nb1 vdd vdd pmos_lvt l=20n nfin=1
Np_pl1c pl1 nb2 vdd vdd pmos_lvt l=20n nfin=1
Nn_pl1a pl1 n0 pl1_1 vss nmos_lvt l=20n nfin=2 $ NAND3 stack
Nn_pl1b pl1_1 nb1 pl1_2 vss nmos_lvt l=20n nfin=2
Nn_pl1c pl1_2 nb2 vss vss nmos_lvt l=20n nfin=2
Np_pl2a pl2 nb0 vdd vdd pmos_lvt l=20n nfin=1
Np_pl2b pl2 n1 vdd vdd pmos_lvt l=20n nfin=1
Np_pl2c pl2 nb2 vdd vdd pmos_lvt l=20n nfin=1
Nn_pl2a pl2 nb0 pl2_1 vss nmos_lvt l=20n nfin=2 $ NAND3 stack
Nn_pl2b pl2_1 n1 pl2_2 vss nmos_lvt l=20n nfin=2
Nn_pl2c pl2_2 nb2 vss vss nmos_lvt l=20n nfin=2
Np_pl3a pl3 n0 vdd vdd pmos_lvt l=20n nfin=1
Np_pl3b pl3 n1 vdd vdd pmos_lvt l=20n nfin=1
Np_pl3c pl3 nb2 vdd vdd pmos_lvt l=20n nfin=1
Nn_pl3a pl3 n0 pl3_1 vss nmos_lvt l=20n nfin=2 $ NAND3 stack
Nn_pl3b pl3_1 n1 pl3_2 vss nmos_lvt l=20n nfin=2
Nn_pl3c pl3_2 nb2 vss vss nmos_lvt l=20n nfin=2
Np_pl4a pl4 nb0 vdd vdd pmos_lvt l=20n nfin=1
Np_pl4b pl4 nb1 vdd vdd pmos_lvt l=20n nfin=1
Np_pl4c pl4 n2 vdd vdd pmos_lvt l=20n nfin=1
Nn_pl4a pl4 nb0 pl4_1 vss nmos_lvt l=20n nfin=2 $ NAND3 stack
Nn_pl4b pl4_1 nb1 pl4_2 vss nmos_lvt l=20n nfin=2
Nn_pl4c pl4_2 n2 vss vss nmos_lvt l=20n nfin=2
Np_pl5a pl5 n0 vdd vdd pmos_lvt l=20n nfin=1
Np_pl5b pl5 nb1 vdd vdd pmos_lvt l=20n nfin=1
Np_pl5c pl5 n2 vdd vdd pmos_lvt l=20n nfin=1
Nn_pl5a pl5 n0 pl5_1 vss nmos_lvt l=20n nfin=2 $ NAND3 stack
Nn_pl5b pl5_1 nb1 pl5_2 vss nmos_lvt l=20n nfin=2
Nn_pl5c pl5_2 n2 vss vss nmos_lvt l=20n nfin=2
Np_pl6a pl6 nb0 vdd vdd pmos_lvt l=20n nfin=1
Np_pl6b pl6 n1 vdd vdd pmos_lvt l=20n nfin=1
Np_pl6c pl6 n2 vdd vdd pmos_lvt l=20n nfin=1
Nn_pl6a pl6 nb0 pl6_1 vss nmos_lvt l=20n nfin=2 $ NAND3 stack
Nn_pl6b pl6_1 n1 pl6_2 vss nmos_lvt l=20n nfin=2
Nn_pl6c pl6_2 n2 vss vss nmos_lvt l=20n nfin=2
Np_pl7a pl7 n0 vdd vdd pmos_lvt l=20n nfin=1
Np_pl7b pl7 n1 vdd vdd pmos_lvt l=20n nfin=1
Np_pl7c pl7 n2 vdd vdd pmos_lvt l=20n nfin=1
Nn_pl7a pl7 n0 pl7_1 vss nmos_lvt l=20n nfin=2 $ NAND3 stack
Nn_pl7b pl7_1 n1 pl7_2 vss nmos_lvt l=20n nfin=2
Nn_pl7c pl7_2 n2 vss vss nmos_lvt l=20n nfin=2
Np_ph0a ph0 nb3 vdd vdd pmos_lvt l=20n nfin=1
Np_ph0b ph0 nb4 vdd vdd pmos_lvt l=20n nfin=1
Np_ph0c ph0 nb5 vdd vdd pmos_lvt l=20n nfin=1
Nn_ph0a ph0 nb3 ph0_1 vss nmos_lvt l=20n nfin=2 $ NAND3 stack
Nn_ph0b ph0_1 nb4 ph0_2 vss nmos_lvt l=20n nfin=2
Nn_ph0c ph0_2 nb5 vss vss nmos_lvt l=20n nfin=2
Np_ph1a ph1 n3 vdd vdd pmos_lvt l=20n nfin=1
Np_ph1b ph1 nb4 vdd vdd pmos_lvt l=20n nfin=1
Np_ph1c ph1 nb5 vdd vdd pmos_lvt l=20n nfin=1
Nn_ph1a ph1 n3 ph1_1 vss nmos_lvt l=20n nfin=2 $ NAND3 stack
Nn_ph1b ph1_1 nb4 ph1_2 vss nmos_lvt l=20n nfin=2
Nn_ph1c ph1_2 nb5 vss vss nmos_lvt l=20n nfin=2
Np_ph2a ph2 nb3 vdd vdd pmos_lvt l=20n nfin=1
Np_ph2b ph2 n4 vdd vdd pmos_lvt l=20n nfin=1
Np_ph2c ph2 nb5 vdd vdd pmos_lvt l=20n nfin=1
Nn_ph2a ph2 nb3 ph2_1 vss nmos_lvt l=20n nfin=2 $ NAND3 stack
Nn_ph2b ph2_1 n4 ph2_2 vss nmos_lvt l=20n nfin=2
Nn_ph2c ph2_2 nb5 vss vss nmos_lvt l=20n nfin=2
Np_ph3a ph3 n3 vdd vdd pmos_lvt l=20n nfin=1
Np_ph3b ph3 n4 vdd vdd pmos_lvt l=20n nfin=1
Np_ph3c ph3 nb5 vdd vdd pmos_lvt l=20n nfin=1
Nn_ph3a ph3 n3 ph3_1 vss nmos_lvt l=20n nfin=2 $ NAND3 stack
Nn_ph3b ph3_1 n4 ph3_2 vss nmos_lvt l=20n nfin=2
Nn_ph3c ph3_2 nb5 vss vss nmos_lvt l=20n nfin=2
Np_ph4a ph4 nb3 vdd vdd pmos_lvt l=20n nfin=1
Np_ph4b ph4 nb4 vdd vdd pmos_lvt l=20n nfin=1
Np_ph4c ph4 n5 vdd vdd pmos_lvt l=20n nfin=1
Nn_ph4a ph4 nb3 ph4_1 vss nmos_lvt l=20n nfin=2 $ NAND3 stack
Nn_ph4b ph4_1 nb4 ph4_2 vss nmos_lvt l=20n nfin=2
Nn_ph4c ph4_2 n5 vss vss nmos_lvt l=20n nfin=2
Np_ph5a ph5 n3 vdd vdd pmos_lvt l=20n nfin=1
Np_ph5b ph5 nb4 vdd vdd pmos_lvt l=20n nfin=1
Np_ph5c ph5 n5 vdd vdd pmos_lvt l=20n nfin=1
Nn_ph5a ph5 n3 ph5_1 vss nmos_lvt l=20n nfin=2 $ NAND3 stack
Nn_ph5b ph5_1 nb4 ph5_2 vss nmos_lvt l=20n nfin=2
Nn_ph5c ph5_2 n5 vss vss nmos_lvt l=20n nfin=2
Np_ph6a ph6 nb3 vdd vdd pmos_lvt l=20n nfin=1
Np_ph6b ph6 n4 vdd vdd pmos_lvt l=20n nfin=1
Np_ph6c ph6 n5 vdd vdd pmos_lvt l=20n nfin=1
Nn_ph6a ph6 nb3 ph6_1 vss nmos_lvt l=20n nfin=2 $ NAND3 stack
Nn_ph6b ph6_1 n4 ph6_2 vss nmos_lvt l=20n nfin=2
Nn_ph6c ph6_2 n5 vss vss nmos_lvt l=20n nfin=2
Np_ph7a ph7 n3 vdd vdd pmos_lvt l=20n nfin=1
Np_ph7b ph7 n4 vdd vdd pmos_lvt l=20n nfin=1
Np_ph7c ph7 n5 vdd vdd pmos_lvt l=20n nfin=1
Nn_ph7a ph7 n3 ph7_1 vss nmos_lvt l=20n nfin=2 $ NAND3 stack
Nn_ph7b ph7_1 n4 ph7_2 vss nmos_lvt l=20n nfin=2
Nn_ph7c ph7_2 n5 vss vss nmos_lvt l=20n nfin=2

* tap select and switch, one level
Xtap0 pl0 ph0 t64 out vdd vss ref_dac_tap
Xtap1 pl1 ph0 t65 out vdd vss ref_dac_tap
Xtap2 pl2 ph0 t66 out vdd vss ref_dac_tap
Xtap3 pl3 ph0 t67 out vdd vss ref_dac_tap
Xtap4 pl4 ph0 t68 out vdd vss ref_dac_tap
Xtap5 pl5 ph0 t69 out vdd vss ref_dac_tap
Xtap6 pl6 ph0 t70 out vdd vss ref_dac_tap
Xtap7 pl7 ph0 t71 out vdd vss ref_dac_tap
Xtap8 pl0 ph1 t72 out vdd vss ref_dac_tap
Xtap9 pl1 ph1 t73 out vdd vss ref_dac_tap
Xtap10 pl2 ph1 t74 out vdd vss ref_dac_tap
Xtap11 pl3 ph1 t75 out vdd vss ref_dac_tap
Xtap12 pl4 ph1 t76 out vdd vss ref_dac_tap
Xtap13 pl5 ph1 t77 out vdd vss ref_dac_tap
Xtap14 pl6 ph1 t78 out vdd vss ref_dac_tap
Xtap15 pl7 ph1 t79 out vdd vss ref_dac_tap
Xtap16 pl0 ph2 t80 out vdd vss ref_dac_tap
Xtap17 pl1 ph2 t81 out vdd vss ref_dac_tap
Xtap18 pl2 ph2 t82 out vdd vss ref_dac_tap
Xtap19 pl3 ph2 t83 out vdd vss ref_dac_tap
Xtap20 pl4 ph2 t84 out vdd vss ref_dac_tap
Xtap21 pl5 ph2 t85 out vdd vss ref_dac_tap
Xtap22 pl6 ph2 t86 out vdd vss ref_dac_tap
Xtap23 pl7 ph2 t87 out vdd vss ref_dac_tap
Xtap24 pl0 ph3 t88 out vdd vss ref_dac_tap
Xtap25 pl1 ph3 t89 out vdd vss ref_dac_tap
Xtap26 pl2 ph3 t90 out vdd vss ref_dac_tap
Xtap27 pl3 ph3 t91 out vdd vss ref_dac_tap
Xtap28 pl4 ph3 t92 out vdd vss ref_dac_tap
Xtap29 pl5 ph3 t93 out vdd vss ref_dac_tap
Xtap30 pl6 ph3 t94 out vdd vss ref_dac_tap
Xtap31 pl7 ph3 t95 out vdd vss ref_dac_tap
Xtap32 pl0 ph4 t96 out vdd vss ref_dac_tap
Xtap33 pl1 ph4 t97 out vdd vss ref_dac_tap
Xtap34 pl2 ph4 t98 out vdd vss ref_dac_tap
Xtap35 pl3 ph4 t99 out vdd vss ref_dac_tap
Xtap36 pl4 ph4 t100 out vdd vss ref_dac_tap
Xtap37 pl5 ph4 t101 out vdd vss ref_dac_tap
Xtap38 pl6 ph4 t102 out vdd vss ref_dac_tap
Xtap39 pl7 ph4 t103 out vdd vss ref_dac_tap
Xtap40 pl0 ph5 t104 out vdd vss ref_dac_tap
Xtap41 pl1 ph5 t105 out vdd vss ref_dac_tap
Xtap42 pl2 ph5 t106 out vdd vss ref_dac_tap
Xtap43 pl3 ph5 t107 out vdd vss ref_dac_tap
Xtap44 pl4 ph5 t108 out vdd vss ref_dac_tap
Xtap45 pl5 ph5 t109 out vdd vss ref_dac_tap
Xtap46 pl6 ph5 t110 out vdd vss ref_dac_tap
Xtap47 pl7 ph5 t111 out vdd vss ref_dac_tap
Xtap48 pl0 ph6 t112 out vdd vss ref_dac_tap
Xtap49 pl1 ph6 t113 out vdd vss ref_dac_tap
Xtap50 pl2 ph6 t114 out vdd vss ref_dac_tap
Xtap51 pl3 ph6 t115 out vdd vss ref_dac_tap
Xtap52 pl4 ph6 t116 out vdd vss ref_dac_tap
Xtap53 pl5 ph6 t117 out vdd vss ref_dac_tap
Xtap54 pl6 ph6 t118 out vdd vss ref_dac_tap
Xtap55 pl7 ph6 t119 out vdd vss ref_dac_tap
Xtap56 pl0 ph7 t120 out vdd vss ref_dac_tap
Xtap57 pl1 ph7 t121 out vdd vss ref_dac_tap
Xtap58 pl2 ph7 t122 out vdd vss ref_dac_tap
Xtap59 pl3 ph7 t123 out vdd vss ref_dac_tap
Xtap60 pl4 ph7 t124 out vdd vss ref_dac_tap
Xtap61 pl5 ph7 t125 out vdd vss ref_dac_tap
Xtap62 pl6 ph7 t126 out vdd vss ref_dac_tap
Xtap63 pl7 ph7 t127 out vdd vss ref_dac_tap

* output decoupling against slicer kickback
Cout out vss {300e-15*cap_scale} $ 1 fF kick stays under half an LSB

* wire loads
Cw_out out vss {1e-15*cap_scale*wire_scale}
Cw_t64 t64 vss {0.15e-15*cap_scale*wire_scale}
Cw_t65 t65 vss {0.15e-15*cap_scale*wire_scale}
Cw_t66 t66 vss {0.15e-15*cap_scale*wire_scale}
Cw_t67 t67 vss {0.15e-15*cap_scale*wire_scale}
Cw_t68 t68 vss {0.15e-15*cap_scale*wire_scale}
Cw_t69 t69 vss {0.15e-15*cap_scale*wire_scale}
Cw_t70 t70 vss {0.15e-15*cap_scale*wire_scale}
Cw_t71 t71 vss {0.15e-15*cap_scale*wire_scale}
Cw_t72 t72 vss {0.15e-15*cap_scale*wire_scale}
Cw_t73 t73 vss {0.15e-15*cap_scale*wire_scale}
Cw_t74 t74 vss {0.15e-15*cap_scale*wire_scale}
Cw_t75 t75 vss {0.15e-15*cap_scale*wire_scale}
Cw_t76 t76 vss {0.15e-15*cap_scale*wire_scale}
Cw_t77 t77 vss {0.15e-15*cap_scale*wire_scale}
Cw_t78 t78 vss {0.15e-15*cap_scale*wire_scale}
Cw_t79 t79 vss {0.15e-15*cap_scale*wire_scale}
Cw_t80 t80 vss {0.15e-15*cap_scale*wire_scale}
Cw_t81 t81 vss {0.15e-15*cap_scale*wire_scale}
Cw_t82 t82 vss {0.15e-15*cap_scale*wire_scale}
Cw_t83 t83 vss {0.15e-15*cap_scale*wire_scale}
Cw_t84 t84 vss {0.15e-15*cap_scale*wire_scale}
Cw_t85 t85 vss {0.15e-15*cap_scale*wire_scale}
Cw_t86 t86 vss {0.15e-15*cap_scale*wire_scale}
Cw_t87 t87 vss {0.15e-15*cap_scale*wire_scale}
Cw_t88 t88 vss {0.15e-15*cap_scale*wire_scale}
Cw_t89 t89 vss {0.15e-15*cap_scale*wire_scale}
Cw_t90 t90 vss {0.15e-15*cap_scale*wire_scale}
Cw_t91 t91 vss {0.15e-15*cap_scale*wire_scale}
Cw_t92 t92 vss {0.15e-15*cap_scale*wire_scale}
Cw_t93 t93 vss {0.15e-15*cap_scale*wire_scale}
Cw_t94 t94 vss {0.15e-15*cap_scale*wire_scale}
Cw_t95 t95 vss {0.15e-15*cap_scale*wire_scale}
Cw_t96 t96 vss {0.15e-15*cap_scale*wire_scale}
Cw_t97 t97 vss {0.15e-15*cap_scale*wire_scale}
Cw_t98 t98 vss {0.15e-15*cap_scale*wire_scale}
Cw_t99 t99 vss {0.15e-15*cap_scale*wire_scale}
Cw_t100 t100 vss {0.15e-15*cap_scale*wire_scale}
Cw_t101 t101 vss {0.15e-15*cap_scale*wire_scale}
Cw_t102 t102 vss {0.15e-15*cap_scale*wire_scale}
Cw_t103 t103 vss {0.15e-15*cap_scale*wire_scale}
Cw_t104 t104 vss {0.15e-15*cap_scale*wire_scale}
Cw_t105 t105 vss {0.15e-15*cap_scale*wire_scale}
Cw_t106 t106 vss {0.15e-15*cap_scale*wire_scale}
Cw_t107 t107 vss {0.15e-15*cap_scale*wire_scale}
Cw_t108 t108 vss {0.15e-15*cap_scale*wire_scale}
Cw_t109 t109 vss {0.15e-15*cap_scale*wire_scale}
Cw_t110 t110 vss {0.15e-15*cap_scale*wire_scale}
Cw_t111 t111 vss {0.15e-15*cap_scale*wire_scale}
Cw_t112 t112 vss {0.15e-15*cap_scale*wire_scale}
Cw_t113 t113 vss {0.15e-15*cap_scale*wire_scale}
Cw_t114 t114 vss {0.15e-15*cap_scale*wire_scale}
Cw_t115 t115 vss {0.15e-15*cap_scale*wire_scale}
Cw_t116 t116 vss {0.15e-15*cap_scale*wire_scale}
Cw_t117 t117 vss {0.15e-15*cap_scale*wire_scale}
Cw_t118 t118 vss {0.15e-15*cap_scale*wire_scale}
Cw_t119 t119 vss {0.15e-15*cap_scale*wire_scale}
Cw_t120 t120 vss {0.15e-15*cap_scale*wire_scale}
Cw_t121 t121 vss {0.15e-15*cap_scale*wire_scale}
Cw_t122 t122 vss {0.15e-15*cap_scale*wire_scale}
Cw_t123 t123 vss {0.15e-15*cap_scale*wire_scale}
Cw_t124 t124 vss {0.15e-15*cap_scale*wire_scale}
Cw_t125 t125 vss {0.15e-15*cap_scale*wire_scale}
Cw_t126 t126 vss {0.15e-15*cap_scale*wire_scale}
Cw_t127 t127 vss {0.15e-15*cap_scale*wire_scale}
Cw_nb0 nb0 vss {0.15e-15*cap_scale*wire_scale}
Cw_nb1 nb1 vss {0.15e-15*cap_scale*wire_scale}
Cw_nb2 nb2 vss {0.15e-15*cap_scale*wire_scale}
Cw_nb3 nb3 vss {0.15e-15*cap_scale*wire_scale}
Cw_nb4 nb4 vss {0.15e-15*cap_scale*wire_scale}
Cw_nb5 nb5 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl0 pl0 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl0_1 pl0_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl0_2 pl0_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl1 pl1 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl1_1 pl1_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl1_2 pl1_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl2 pl2 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl2_1 pl2_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl2_2 pl2_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl3 pl3 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl3_1 pl3_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl3_2 pl3_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl4 pl4 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl4_1 pl4_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl4_2 pl4_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl5 pl5 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl5_1 pl5_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl5_2 pl5_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl6 pl6 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl6_1 pl6_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl6_2 pl6_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl7 pl7 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl7_1 pl7_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_pl7_2 pl7_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph0 ph0 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph0_1 ph0_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph0_2 ph0_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph1 ph1 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph1_1 ph1_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph1_2 ph1_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph2 ph2 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph2_1 ph2_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph2_2 ph2_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph3 ph3 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph3_1 ph3_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph3_2 ph3_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph4 ph4 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph4_1 ph4_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph4_2 ph4_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph5 ph5 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph5_1 ph5_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph5_2 ph5_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph6 ph6 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph6_1 ph6_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph6_2 ph6_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph7 ph7 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph7_1 ph7_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_ph7_2 ph7_2 vss {0.15e-15*cap_scale*wire_scale}
.ends ref_dac

* one tap: NOR of two active-low predecode lines drives a transmission gate
.subckt ref_dac_tap low high tap out vdd vss
Np_a mid low vdd vdd pmos_lvt l=20n nfin=1
Np_b sel high mid vdd pmos_lvt l=20n nfin=1
Nn_a sel low vss vss nmos_lvt l=20n nfin=1
Nn_b sel high vss vss nmos_lvt l=20n nfin=1
Np_i selb sel vdd vdd pmos_lvt l=20n nfin=1
Nn_i selb sel vss vss nmos_lvt l=20n nfin=1
Nn_s tap sel out vss nmos_lvt l=20n nfin=6 $ settling at the VDD/2 taps
Np_s tap selb out vdd pmos_rvt l=20n nfin=6 $ rvt keeps the off leakage of 63 taps low
Cw_mid mid vss {0.15e-15*cap_scale*wire_scale}
Cw_sel sel vss {0.15e-15*cap_scale*wire_scale}
Cw_selb selb vss {0.15e-15*cap_scale*wire_scale}
.ends ref_dac_tap
