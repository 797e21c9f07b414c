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
Np_i0 nb0 n0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_i0 nb0 n0 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_i1 nb1 n1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_i1 nb1 n1 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_i2 nb2 n2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_i2 nb2 n2 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_i3 nb3 n3 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_i3 nb3 n3 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_i4 nb4 n4 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_i4 nb4 n4 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_i5 nb5 n5 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_i5 nb5 n5 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum

* fine predecode f0..f7 from n0..n2, active low
* The pull-down stacks share a tree: n2 at the bottom, then n1, then n0.
Nn_fm0 fm0 nb2 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_fm1 fm1 n2 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_fm00 fm00 nb1 fm0 vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_fm01 fm01 n1 fm0 vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_fm10 fm10 nb1 fm1 vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_fm11 fm11 n1 fm1 vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_f0 f0 nb0 fm00 vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_f0_0 f0 nb0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_f0_1 f0 nb1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_f0_2 f0 nb2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_f1 f1 n0 fm00 vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_f1_0 f1 n0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_f1_1 f1 nb1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_f1_2 f1 nb2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_f2 f2 nb0 fm01 vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_f2_0 f2 nb0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_f2_1 f2 n1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_f2_2 f2 nb2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_f3 f3 n0 fm01 vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_f3_0 f3 n0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_f3_1 f3 n1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_f3_2 f3 nb2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_f4 f4 nb0 fm10 vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_f4_0 f4 nb0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_f4_1 f4 nb1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_f4_2 f4 n2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_f5 f5 n0 fm10 vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_f5_0 f5 n0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_f5_1 f5 nb1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_f5_2 f5 n2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_f6 f6 nb0 fm11 vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_f6_0 f6 nb0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_f6_1 f6 n1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_f6_2 f6 n2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_f7 f7 n0 fm11 vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_f7_0 f7 n0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_f7_1 f7 n1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_f7_2 f7 n2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum

* coarse predecode c0..c7 from n3..n5, active high
* The pull-up stacks share a tree: n5 at the top, then n4, then n3.
Np_cm0 cm0 n5 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_cm1 cm1 nb5 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_cm00 cm00 n4 cm0 vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_cm01 cm01 nb4 cm0 vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_cm10 cm10 n4 cm1 vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_cm11 cm11 nb4 cm1 vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Np_c0 c0 n3 cm00 vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c0_3 c0 n3 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c0_4 c0 n4 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c0_5 c0 n5 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_c1 c1 nb3 cm00 vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c1_3 c1 nb3 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c1_4 c1 n4 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c1_5 c1 n5 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_c2 c2 n3 cm01 vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c2_3 c2 n3 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c2_4 c2 nb4 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c2_5 c2 n5 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_c3 c3 nb3 cm01 vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c3_3 c3 nb3 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c3_4 c3 nb4 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c3_5 c3 n5 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_c4 c4 n3 cm10 vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c4_3 c4 n3 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c4_4 c4 n4 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c4_5 c4 nb5 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_c5 c5 nb3 cm10 vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c5_3 c5 nb3 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c5_4 c5 n4 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c5_5 c5 nb5 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_c6 c6 n3 cm11 vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c6_3 c6 n3 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c6_4 c6 nb4 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c6_5 c6 nb5 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Np_c7 c7 nb3 cm11 vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c7_3 c7 nb3 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c7_4 c7 nb4 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nn_c7_5 c7 nb5 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum

* tap select and switch, one level
* Each select is an inverter on its coarse line with its source on a fine line, so it
* falls only when both lines are active. When only the fine line deselects a tap, the
* select rises through the slvt device to about a threshold below vdd, which already
* holds the switch off, and leakage finishes the rise.
Np_s0 s0 c0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s0 s0 c0 f0 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw0 t64 s0 out vdd pmos_lvt l=20n nfin=16 $ settling at the VDD/2 taps, lvt for overdrive
Np_s1 s1 c0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s1 s1 c0 f1 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw1 t65 s1 out vdd pmos_lvt l=20n nfin=16 $ settling at the VDD/2 taps, lvt for overdrive
Np_s2 s2 c0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s2 s2 c0 f2 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw2 t66 s2 out vdd pmos_lvt l=20n nfin=16 $ settling at the VDD/2 taps, lvt for overdrive
Np_s3 s3 c0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s3 s3 c0 f3 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw3 t67 s3 out vdd pmos_lvt l=20n nfin=16 $ settling at the VDD/2 taps, lvt for overdrive
Np_s4 s4 c0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s4 s4 c0 f4 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw4 t68 s4 out vdd pmos_lvt l=20n nfin=16 $ settling at the VDD/2 taps, lvt for overdrive
Np_s5 s5 c0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s5 s5 c0 f5 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw5 t69 s5 out vdd pmos_lvt l=20n nfin=16 $ settling at the VDD/2 taps, lvt for overdrive
Np_s6 s6 c0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s6 s6 c0 f6 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw6 t70 s6 out vdd pmos_lvt l=20n nfin=16 $ settling at the VDD/2 taps, lvt for overdrive
Np_s7 s7 c0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s7 s7 c0 f7 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw7 t71 s7 out vdd pmos_lvt l=20n nfin=16 $ settling at the VDD/2 taps, lvt for overdrive
Np_s8 s8 c1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s8 s8 c1 f0 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw8 t72 s8 out vdd pmos_rvt l=20n nfin=20 $ settling, rvt cuts the leakage at code 63
Np_s9 s9 c1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s9 s9 c1 f1 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw9 t73 s9 out vdd pmos_rvt l=20n nfin=20 $ settling, rvt cuts the leakage at code 63
Np_s10 s10 c1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s10 s10 c1 f2 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw10 t74 s10 out vdd pmos_rvt l=20n nfin=20 $ settling, rvt cuts the leakage at code 63
Np_s11 s11 c1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s11 s11 c1 f3 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw11 t75 s11 out vdd pmos_rvt l=20n nfin=20 $ settling, rvt cuts the leakage at code 63
Np_s12 s12 c1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s12 s12 c1 f4 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw12 t76 s12 out vdd pmos_rvt l=20n nfin=20 $ settling, rvt cuts the leakage at code 63
Np_s13 s13 c1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s13 s13 c1 f5 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw13 t77 s13 out vdd pmos_rvt l=20n nfin=20 $ settling, rvt cuts the leakage at code 63
Np_s14 s14 c1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s14 s14 c1 f6 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw14 t78 s14 out vdd pmos_rvt l=20n nfin=20 $ settling, rvt cuts the leakage at code 63
Np_s15 s15 c1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s15 s15 c1 f7 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw15 t79 s15 out vdd pmos_rvt l=20n nfin=20 $ settling, rvt cuts the leakage at code 63
Np_s16 s16 c2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s16 s16 c2 f0 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw16 t80 s16 out vdd pmos_rvt l=20n nfin=16 $ settling, rvt cuts the leakage at code 63
Np_s17 s17 c2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s17 s17 c2 f1 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw17 t81 s17 out vdd pmos_rvt l=20n nfin=16 $ settling, rvt cuts the leakage at code 63
Np_s18 s18 c2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s18 s18 c2 f2 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw18 t82 s18 out vdd pmos_rvt l=20n nfin=16 $ settling, rvt cuts the leakage at code 63
Np_s19 s19 c2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s19 s19 c2 f3 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw19 t83 s19 out vdd pmos_rvt l=20n nfin=16 $ settling, rvt cuts the leakage at code 63
Np_s20 s20 c2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s20 s20 c2 f4 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw20 t84 s20 out vdd pmos_rvt l=20n nfin=16 $ settling, rvt cuts the leakage at code 63
Np_s21 s21 c2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s21 s21 c2 f5 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw21 t85 s21 out vdd pmos_rvt l=20n nfin=16 $ settling, rvt cuts the leakage at code 63
Np_s22 s22 c2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s22 s22 c2 f6 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw22 t86 s22 out vdd pmos_rvt l=20n nfin=16 $ settling, rvt cuts the leakage at code 63
Np_s23 s23 c2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s23 s23 c2 f7 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw23 t87 s23 out vdd pmos_rvt l=20n nfin=16 $ settling, rvt cuts the leakage at code 63
Np_s24 s24 c3 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s24 s24 c3 f0 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw24 t88 s24 out vdd pmos_rvt l=20n nfin=16 $ settling, rvt cuts the leakage at code 63
Np_s25 s25 c3 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s25 s25 c3 f1 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw25 t89 s25 out vdd pmos_rvt l=20n nfin=16 $ settling, rvt cuts the leakage at code 63
Np_s26 s26 c3 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s26 s26 c3 f2 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw26 t90 s26 out vdd pmos_rvt l=20n nfin=16 $ settling, rvt cuts the leakage at code 63
Np_s27 s27 c3 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s27 s27 c3 f3 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw27 t91 s27 out vdd pmos_rvt l=20n nfin=16 $ settling, rvt cuts the leakage at code 63
Np_s28 s28 c3 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s28 s28 c3 f4 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw28 t92 s28 out vdd pmos_rvt l=20n nfin=16 $ settling, rvt cuts the leakage at code 63
Np_s29 s29 c3 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s29 s29 c3 f5 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw29 t93 s29 out vdd pmos_rvt l=20n nfin=16 $ settling, rvt cuts the leakage at code 63
Np_s30 s30 c3 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s30 s30 c3 f6 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw30 t94 s30 out vdd pmos_rvt l=20n nfin=16 $ settling, rvt cuts the leakage at code 63
Np_s31 s31 c3 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s31 s31 c3 f7 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw31 t95 s31 out vdd pmos_rvt l=20n nfin=16 $ settling, rvt cuts the leakage at code 63
Np_s32 s32 c4 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s32 s32 c4 f0 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw32 t96 s32 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s33 s33 c4 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s33 s33 c4 f1 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw33 t97 s33 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s34 s34 c4 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s34 s34 c4 f2 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw34 t98 s34 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s35 s35 c4 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s35 s35 c4 f3 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw35 t99 s35 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s36 s36 c4 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s36 s36 c4 f4 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw36 t100 s36 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s37 s37 c4 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s37 s37 c4 f5 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw37 t101 s37 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s38 s38 c4 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s38 s38 c4 f6 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw38 t102 s38 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s39 s39 c4 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s39 s39 c4 f7 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw39 t103 s39 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s40 s40 c5 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s40 s40 c5 f0 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw40 t104 s40 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s41 s41 c5 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s41 s41 c5 f1 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw41 t105 s41 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s42 s42 c5 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s42 s42 c5 f2 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw42 t106 s42 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s43 s43 c5 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s43 s43 c5 f3 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw43 t107 s43 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s44 s44 c5 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s44 s44 c5 f4 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw44 t108 s44 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s45 s45 c5 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s45 s45 c5 f5 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw45 t109 s45 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s46 s46 c5 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s46 s46 c5 f6 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw46 t110 s46 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s47 s47 c5 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s47 s47 c5 f7 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw47 t111 s47 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s48 s48 c6 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s48 s48 c6 f0 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw48 t112 s48 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s49 s49 c6 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s49 s49 c6 f1 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw49 t113 s49 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s50 s50 c6 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s50 s50 c6 f2 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw50 t114 s50 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s51 s51 c6 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s51 s51 c6 f3 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw51 t115 s51 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s52 s52 c6 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s52 s52 c6 f4 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw52 t116 s52 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s53 s53 c6 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s53 s53 c6 f5 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw53 t117 s53 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s54 s54 c6 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s54 s54 c6 f6 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw54 t118 s54 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s55 s55 c6 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s55 s55 c6 f7 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw55 t119 s55 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s56 s56 c7 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s56 s56 c7 f0 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw56 t120 s56 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s57 s57 c7 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s57 s57 c7 f1 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw57 t121 s57 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s58 s58 c7 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s58 s58 c7 f2 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw58 t122 s58 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s59 s59 c7 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s59 s59 c7 f3 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw59 t123 s59 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s60 s60 c7 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s60 s60 c7 f4 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw60 t124 s60 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s61 s61 c7 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s61 s61 c7 f5 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw61 t125 s61 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s62 s62 c7 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s62 s62 c7 f6 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw62 t126 s62 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63
Np_s63 s63 c7 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nn_s63 s63 c7 f7 vss nmos_slvt l=20n nfin=1 $ slvt lifts a select deselected by its fine line
Nsw63 t127 s63 out vdd pmos_rvt l=20n nfin=12 $ settling, rvt cuts the leakage at code 63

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
Cw_fm0 fm0 vss {0.15e-15*cap_scale*wire_scale}
Cw_fm1 fm1 vss {0.15e-15*cap_scale*wire_scale}
Cw_fm00 fm00 vss {0.15e-15*cap_scale*wire_scale}
Cw_fm01 fm01 vss {0.15e-15*cap_scale*wire_scale}
Cw_fm10 fm10 vss {0.15e-15*cap_scale*wire_scale}
Cw_fm11 fm11 vss {0.15e-15*cap_scale*wire_scale}
Cw_f0 f0 vss {0.15e-15*cap_scale*wire_scale}
Cw_f1 f1 vss {0.15e-15*cap_scale*wire_scale}
Cw_f2 f2 vss {0.15e-15*cap_scale*wire_scale}
Cw_f3 f3 vss {0.15e-15*cap_scale*wire_scale}
Cw_f4 f4 vss {0.15e-15*cap_scale*wire_scale}
Cw_f5 f5 vss {0.15e-15*cap_scale*wire_scale}
Cw_f6 f6 vss {0.15e-15*cap_scale*wire_scale}
Cw_f7 f7 vss {0.15e-15*cap_scale*wire_scale}
Cw_cm0 cm0 vss {0.15e-15*cap_scale*wire_scale}
Cw_cm1 cm1 vss {0.15e-15*cap_scale*wire_scale}
Cw_cm00 cm00 vss {0.15e-15*cap_scale*wire_scale}
Cw_cm01 cm01 vss {0.15e-15*cap_scale*wire_scale}
Cw_cm10 cm10 vss {0.15e-15*cap_scale*wire_scale}
Cw_cm11 cm11 vss {0.15e-15*cap_scale*wire_scale}
Cw_c0 c0 vss {0.15e-15*cap_scale*wire_scale}
Cw_c1 c1 vss {0.15e-15*cap_scale*wire_scale}
Cw_c2 c2 vss {0.15e-15*cap_scale*wire_scale}
Cw_c3 c3 vss {0.15e-15*cap_scale*wire_scale}
Cw_c4 c4 vss {0.15e-15*cap_scale*wire_scale}
Cw_c5 c5 vss {0.15e-15*cap_scale*wire_scale}
Cw_c6 c6 vss {0.15e-15*cap_scale*wire_scale}
Cw_c7 c7 vss {0.15e-15*cap_scale*wire_scale}
Cw_s0 s0 vss {0.15e-15*cap_scale*wire_scale}
Cw_s1 s1 vss {0.15e-15*cap_scale*wire_scale}
Cw_s2 s2 vss {0.15e-15*cap_scale*wire_scale}
Cw_s3 s3 vss {0.15e-15*cap_scale*wire_scale}
Cw_s4 s4 vss {0.15e-15*cap_scale*wire_scale}
Cw_s5 s5 vss {0.15e-15*cap_scale*wire_scale}
Cw_s6 s6 vss {0.15e-15*cap_scale*wire_scale}
Cw_s7 s7 vss {0.15e-15*cap_scale*wire_scale}
Cw_s8 s8 vss {0.15e-15*cap_scale*wire_scale}
Cw_s9 s9 vss {0.15e-15*cap_scale*wire_scale}
Cw_s10 s10 vss {0.15e-15*cap_scale*wire_scale}
Cw_s11 s11 vss {0.15e-15*cap_scale*wire_scale}
Cw_s12 s12 vss {0.15e-15*cap_scale*wire_scale}
Cw_s13 s13 vss {0.15e-15*cap_scale*wire_scale}
Cw_s14 s14 vss {0.15e-15*cap_scale*wire_scale}
Cw_s15 s15 vss {0.15e-15*cap_scale*wire_scale}
Cw_s16 s16 vss {0.15e-15*cap_scale*wire_scale}
Cw_s17 s17 vss {0.15e-15*cap_scale*wire_scale}
Cw_s18 s18 vss {0.15e-15*cap_scale*wire_scale}
Cw_s19 s19 vss {0.15e-15*cap_scale*wire_scale}
Cw_s20 s20 vss {0.15e-15*cap_scale*wire_scale}
Cw_s21 s21 vss {0.15e-15*cap_scale*wire_scale}
Cw_s22 s22 vss {0.15e-15*cap_scale*wire_scale}
Cw_s23 s23 vss {0.15e-15*cap_scale*wire_scale}
Cw_s24 s24 vss {0.15e-15*cap_scale*wire_scale}
Cw_s25 s25 vss {0.15e-15*cap_scale*wire_scale}
Cw_s26 s26 vss {0.15e-15*cap_scale*wire_scale}
Cw_s27 s27 vss {0.15e-15*cap_scale*wire_scale}
Cw_s28 s28 vss {0.15e-15*cap_scale*wire_scale}
Cw_s29 s29 vss {0.15e-15*cap_scale*wire_scale}
Cw_s30 s30 vss {0.15e-15*cap_scale*wire_scale}
Cw_s31 s31 vss {0.15e-15*cap_scale*wire_scale}
Cw_s32 s32 vss {0.15e-15*cap_scale*wire_scale}
Cw_s33 s33 vss {0.15e-15*cap_scale*wire_scale}
Cw_s34 s34 vss {0.15e-15*cap_scale*wire_scale}
Cw_s35 s35 vss {0.15e-15*cap_scale*wire_scale}
Cw_s36 s36 vss {0.15e-15*cap_scale*wire_scale}
Cw_s37 s37 vss {0.15e-15*cap_scale*wire_scale}
Cw_s38 s38 vss {0.15e-15*cap_scale*wire_scale}
Cw_s39 s39 vss {0.15e-15*cap_scale*wire_scale}
Cw_s40 s40 vss {0.15e-15*cap_scale*wire_scale}
Cw_s41 s41 vss {0.15e-15*cap_scale*wire_scale}
Cw_s42 s42 vss {0.15e-15*cap_scale*wire_scale}
Cw_s43 s43 vss {0.15e-15*cap_scale*wire_scale}
Cw_s44 s44 vss {0.15e-15*cap_scale*wire_scale}
Cw_s45 s45 vss {0.15e-15*cap_scale*wire_scale}
Cw_s46 s46 vss {0.15e-15*cap_scale*wire_scale}
Cw_s47 s47 vss {0.15e-15*cap_scale*wire_scale}
Cw_s48 s48 vss {0.15e-15*cap_scale*wire_scale}
Cw_s49 s49 vss {0.15e-15*cap_scale*wire_scale}
Cw_s50 s50 vss {0.15e-15*cap_scale*wire_scale}
Cw_s51 s51 vss {0.15e-15*cap_scale*wire_scale}
Cw_s52 s52 vss {0.15e-15*cap_scale*wire_scale}
Cw_s53 s53 vss {0.15e-15*cap_scale*wire_scale}
Cw_s54 s54 vss {0.15e-15*cap_scale*wire_scale}
Cw_s55 s55 vss {0.15e-15*cap_scale*wire_scale}
Cw_s56 s56 vss {0.15e-15*cap_scale*wire_scale}
Cw_s57 s57 vss {0.15e-15*cap_scale*wire_scale}
Cw_s58 s58 vss {0.15e-15*cap_scale*wire_scale}
Cw_s59 s59 vss {0.15e-15*cap_scale*wire_scale}
Cw_s60 s60 vss {0.15e-15*cap_scale*wire_scale}
Cw_s61 s61 vss {0.15e-15*cap_scale*wire_scale}
Cw_s62 s62 vss {0.15e-15*cap_scale*wire_scale}
Cw_s63 s63 vss {0.15e-15*cap_scale*wire_scale}
.ends ref_dac
