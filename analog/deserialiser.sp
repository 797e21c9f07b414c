* Deserialiser

* Clocked-inverter latch, transparent while clk high, inverting
* Latches drive each other directly from the storage node, with no static inverter between them,
* so a chain of them cannot race through while the two clock phases overlap.
.subckt deserialiser_latch d qb clk clkb vdd vss
Nin1 qb_n d vss vss nmos_lvt l=20n nfin=2 $ setup under 20 ps at ss for the ck8 to ck4 crossing
Nin2 qb clk qb_n vss nmos_lvt l=20n nfin=2 $ setup under 20 ps at ss for the ck8 to ck4 crossing
Npin2 qb clkb qb_p vdd pmos_lvt l=20n nfin=2 $ setup under 20 ps at ss for the ck8 to ck4 crossing
Npin1 qb_p d vdd vdd pmos_lvt l=20n nfin=2 $ setup under 20 ps at ss for the ck8 to ck4 crossing
Nk q qb vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Npk q qb vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nfb1 f_n q vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum
Nfb2 qb clkb f_n vss nmos_lvt l=20n nfin=1 $ keeper on while opaque
Npfb2 qb clk f_p vdd pmos_lvt l=20n nfin=1 $ keeper on while opaque
Npfb1 f_p q vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Cw_q q vss {0.15e-15*cap_scale*wire_scale}
Cw_qb_n qb_n vss {0.15e-15*cap_scale*wire_scale}
Cw_qb_p qb_p vss {0.15e-15*cap_scale*wire_scale}
Cw_f_n f_n vss {0.15e-15*cap_scale*wire_scale}
Cw_f_p f_p vss {0.15e-15*cap_scale*wire_scale}
.ends deserialiser_latch

.subckt deserialiser even odd err ck8 ck4 ck2 q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 e2 e3 vdd vss

* buffer local clocks
* Each pin sees one small inverter. Every latch runs on the buffered pair, so each capture falls
* two to three inverter delays after the pin edge.
Nc8a ck8n ck8 vss vss nmos_lvt l=20n nfin=2 $ small pin load
Npc8a ck8n ck8 vdd vdd pmos_lvt l=20n nfin=2 $ small pin load
Nc8b ck8d ck8n vss vss nmos_lvt l=20n nfin=3 $ 4 latches on each phase
Npc8b ck8d ck8n vdd vdd pmos_lvt l=20n nfin=3 $ 4 latches on each phase
Nc8c ck8b ck8d vss vss nmos_lvt l=20n nfin=3 $ 4 latches on each phase
Npc8c ck8b ck8d vdd vdd pmos_lvt l=20n nfin=3 $ 4 latches on each phase
Nc4a ck4n ck4 vss vss nmos_lvt l=20n nfin=2 $ small pin load
Npc4a ck4n ck4 vdd vdd pmos_lvt l=20n nfin=2 $ small pin load
Nc4b ck4d ck4n vss vss nmos_lvt l=20n nfin=5 $ 15 latches on each phase
Npc4b ck4d ck4n vdd vdd pmos_lvt l=20n nfin=5 $ 15 latches on each phase
Nc4c ck4b ck4d vss vss nmos_lvt l=20n nfin=5 $ 15 latches on each phase
Npc4c ck4b ck4d vdd vdd pmos_lvt l=20n nfin=5 $ 15 latches on each phase
* The ck4 rising-edge capture latches take their pmos clock from ck4e, one inverter after ck4b,
* so that the pull-up closes after the pull-down as in every other latch. Taken from ck4d, it would
* close the pull-up a stage early and the keeper would fight a late falling input, which costs
* about 20 ps of setup at ss.
Nc4e ck4e ck4b vss vss nmos_lvt l=20n nfin=2 $ three capture latches
Npc4e ck4e ck4b vdd vdd pmos_lvt l=20n nfin=2 $ three capture latches
Nc2a ck2n ck2 vss vss nmos_lvt l=20n nfin=3 $ small pin load
Npc2a ck2n ck2 vdd vdd pmos_lvt l=20n nfin=3 $ small pin load
Nc2b ck2d ck2n vss vss nmos_lvt l=20n nfin=8 $ 34 latches on each phase
Npc2b ck2d ck2n vdd vdd pmos_lvt l=20n nfin=8 $ 34 latches on each phase
Nc2c ck2b ck2d vss vss nmos_lvt l=20n nfin=8 $ 34 latches on each phase
Npc2c ck2b ck2d vdd vdd pmos_lvt l=20n nfin=8 $ 34 latches on each phase

* retime odd and error on the ck8 falling edge
Xodd_m odd odd_m ck8d ck8b vdd vss deserialiser_latch
Xodd8 odd_m odd8 ck8b ck8d vdd vss deserialiser_latch
Xerr_m err err_m ck8d ck8b vdd vss deserialiser_latch
Xerr8 err_m err8 ck8b ck8d vdd vss deserialiser_latch

* split each stream on ck4, both branches change after the ck4 falling edge
Xeven_fm even even_fm ck4d ck4b vdd vss deserialiser_latch
Xeven_f even_fm even_f ck4b ck4d vdd vss deserialiser_latch
Xeven_r1 even even_r1 ck4b ck4e vdd vss deserialiser_latch
Xeven_r2 even_r1 even_r2 ck4d ck4b vdd vss deserialiser_latch
Xeven_r even_r2 even_r ck4b ck4d vdd vss deserialiser_latch
Xodd_fm odd8 odd_fm ck4d ck4b vdd vss deserialiser_latch
Xodd_f odd_fm odd_f ck4b ck4d vdd vss deserialiser_latch
Xodd_r1 odd8 odd_r1 ck4b ck4e vdd vss deserialiser_latch
Xodd_r2 odd_r1 odd_r2 ck4d ck4b vdd vss deserialiser_latch
Xodd_r odd_r2 odd_r ck4b ck4d vdd vss deserialiser_latch
Xerr_fm err8 err_fm ck4d ck4b vdd vss deserialiser_latch
Xerr_f err_fm err_f ck4b ck4d vdd vss deserialiser_latch
Xerr_r1 err8 err_r1 ck4b ck4e vdd vss deserialiser_latch
Xerr_r2 err_r1 err_r2 ck4d ck4b vdd vss deserialiser_latch
Xerr_r err_r2 err_r ck4b ck4d vdd vss deserialiser_latch

* split on ck2 and align every bit to the ck2 falling edge
* The earliest bit of a word (q0, e0) waits one extra ck2 cycle, so all twelve outputs change together.
Xq0_1 even_f q0_1 ck2d ck2b vdd vss deserialiser_latch
Xq0_2 q0_1 q0_2 ck2b ck2d vdd vss deserialiser_latch
Xq0_3 q0_2 q0_3 ck2d ck2b vdd vss deserialiser_latch
Xq0_4 q0_3 q0_4 ck2b ck2d vdd vss deserialiser_latch
Xq1_1 odd_r q1_1 ck2b ck2d vdd vss deserialiser_latch
Xq1_2 q1_1 q1_2 ck2d ck2b vdd vss deserialiser_latch
Xq1_3 q1_2 q1_3 ck2b ck2d vdd vss deserialiser_latch
Xq2_1 even_r q2_1 ck2b ck2d vdd vss deserialiser_latch
Xq2_2 q2_1 q2_2 ck2d ck2b vdd vss deserialiser_latch
Xq2_3 q2_2 q2_3 ck2b ck2d vdd vss deserialiser_latch
Xq3_1 odd_f q3_1 ck2b ck2d vdd vss deserialiser_latch
Xq3_2 q3_1 q3_2 ck2d ck2b vdd vss deserialiser_latch
Xq3_3 q3_2 q3_3 ck2b ck2d vdd vss deserialiser_latch
Xq4_1 even_f q4_1 ck2b ck2d vdd vss deserialiser_latch
Xq4_2 q4_1 q4_2 ck2d ck2b vdd vss deserialiser_latch
Xq4_3 q4_2 q4_3 ck2b ck2d vdd vss deserialiser_latch
Xq5_1 odd_r q5_1 ck2d ck2b vdd vss deserialiser_latch
Xq5_2 q5_1 q5_2 ck2b ck2d vdd vss deserialiser_latch
Xq6_1 even_r q6_1 ck2d ck2b vdd vss deserialiser_latch
Xq6_2 q6_1 q6_2 ck2b ck2d vdd vss deserialiser_latch
Xq7_1 odd_f q7_1 ck2d ck2b vdd vss deserialiser_latch
Xq7_2 q7_1 q7_2 ck2b ck2d vdd vss deserialiser_latch
Xe0_1 err_f e0_1 ck2d ck2b vdd vss deserialiser_latch
Xe0_2 e0_1 e0_2 ck2b ck2d vdd vss deserialiser_latch
Xe0_3 e0_2 e0_3 ck2d ck2b vdd vss deserialiser_latch
Xe0_4 e0_3 e0_4 ck2b ck2d vdd vss deserialiser_latch
Xe1_1 err_r e1_1 ck2b ck2d vdd vss deserialiser_latch
Xe1_2 e1_1 e1_2 ck2d ck2b vdd vss deserialiser_latch
Xe1_3 e1_2 e1_3 ck2b ck2d vdd vss deserialiser_latch
Xe2_1 err_f e2_1 ck2b ck2d vdd vss deserialiser_latch
Xe2_2 e2_1 e2_2 ck2d ck2b vdd vss deserialiser_latch
Xe2_3 e2_2 e2_3 ck2b ck2d vdd vss deserialiser_latch
Xe3_1 err_r e3_1 ck2d ck2b vdd vss deserialiser_latch
Xe3_2 e3_1 e3_2 ck2b ck2d vdd vss deserialiser_latch

* drive output ports
Niq0 q0_b q0_4 vss vss nmos_lvt l=20n nfin=1 $ restores polarity
Npiq0 q0_b q0_4 vdd vdd pmos_lvt l=20n nfin=1 $ restores polarity
Noq0 q0 q0_b vss vss nmos_lvt l=20n nfin=2 $ 1 fF port load
Npoq0 q0 q0_b vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF port load
Niq1 q1_b q1_3 vss vss nmos_lvt l=20n nfin=1 $ restores polarity
Npiq1 q1_b q1_3 vdd vdd pmos_lvt l=20n nfin=1 $ restores polarity
Noq1 q1 q1_b vss vss nmos_lvt l=20n nfin=2 $ 1 fF port load
Npoq1 q1 q1_b vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF port load
Niq2 q2_b q2_3 vss vss nmos_lvt l=20n nfin=1 $ restores polarity
Npiq2 q2_b q2_3 vdd vdd pmos_lvt l=20n nfin=1 $ restores polarity
Noq2 q2 q2_b vss vss nmos_lvt l=20n nfin=2 $ 1 fF port load
Npoq2 q2 q2_b vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF port load
Noq3 q3 q3_3 vss vss nmos_lvt l=20n nfin=2 $ 1 fF port load
Npoq3 q3 q3_3 vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF port load
Noq4 q4 q4_3 vss vss nmos_lvt l=20n nfin=2 $ 1 fF port load
Npoq4 q4 q4_3 vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF port load
Noq5 q5 q5_2 vss vss nmos_lvt l=20n nfin=2 $ 1 fF port load
Npoq5 q5 q5_2 vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF port load
Noq6 q6 q6_2 vss vss nmos_lvt l=20n nfin=2 $ 1 fF port load
Npoq6 q6 q6_2 vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF port load
Niq7 q7_b q7_2 vss vss nmos_lvt l=20n nfin=1 $ restores polarity
Npiq7 q7_b q7_2 vdd vdd pmos_lvt l=20n nfin=1 $ restores polarity
Noq7 q7 q7_b vss vss nmos_lvt l=20n nfin=2 $ 1 fF port load
Npoq7 q7 q7_b vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF port load
Nie0 e0_b e0_4 vss vss nmos_lvt l=20n nfin=1 $ restores polarity
Npie0 e0_b e0_4 vdd vdd pmos_lvt l=20n nfin=1 $ restores polarity
Noe0 e0 e0_b vss vss nmos_lvt l=20n nfin=2 $ 1 fF port load
Npoe0 e0 e0_b vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF port load
Nie1 e1_b e1_3 vss vss nmos_lvt l=20n nfin=1 $ restores polarity
Npie1 e1_b e1_3 vdd vdd pmos_lvt l=20n nfin=1 $ restores polarity
Noe1 e1 e1_b vss vss nmos_lvt l=20n nfin=2 $ 1 fF port load
Npoe1 e1 e1_b vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF port load
Noe2 e2 e2_3 vss vss nmos_lvt l=20n nfin=2 $ 1 fF port load
Npoe2 e2 e2_3 vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF port load
Noe3 e3 e3_2 vss vss nmos_lvt l=20n nfin=2 $ 1 fF port load
Npoe3 e3 e3_2 vdd vdd pmos_lvt l=20n nfin=2 $ 1 fF port load

* add wire loads
* The buffered clocks run past every latch of their domain, so each carries 1 fF in place of 0.15 fF.
Cw_ck2b ck2b vss {1e-15*cap_scale*wire_scale}
Cw_ck2d ck2d vss {1e-15*cap_scale*wire_scale}
Cw_ck4b ck4b vss {1e-15*cap_scale*wire_scale}
Cw_ck4d ck4d vss {1e-15*cap_scale*wire_scale}
Cw_ck8b ck8b vss {1e-15*cap_scale*wire_scale}
Cw_ck8d ck8d vss {1e-15*cap_scale*wire_scale}
Cw_q0 q0 vss {1e-15*cap_scale*wire_scale}
Cw_q1 q1 vss {1e-15*cap_scale*wire_scale}
Cw_q2 q2 vss {1e-15*cap_scale*wire_scale}
Cw_q3 q3 vss {1e-15*cap_scale*wire_scale}
Cw_q4 q4 vss {1e-15*cap_scale*wire_scale}
Cw_q5 q5 vss {1e-15*cap_scale*wire_scale}
Cw_q6 q6 vss {1e-15*cap_scale*wire_scale}
Cw_q7 q7 vss {1e-15*cap_scale*wire_scale}
Cw_e0 e0 vss {1e-15*cap_scale*wire_scale}
Cw_e1 e1 vss {1e-15*cap_scale*wire_scale}
Cw_e2 e2 vss {1e-15*cap_scale*wire_scale}
Cw_e3 e3 vss {1e-15*cap_scale*wire_scale}
Cw_ck2n ck2n vss {0.15e-15*cap_scale*wire_scale}
Cw_ck4e ck4e vss {0.15e-15*cap_scale*wire_scale}
Cw_ck4n ck4n vss {0.15e-15*cap_scale*wire_scale}
Cw_ck8n ck8n vss {0.15e-15*cap_scale*wire_scale}
Cw_e0_1 e0_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_e0_2 e0_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_e0_3 e0_3 vss {0.15e-15*cap_scale*wire_scale}
Cw_e0_4 e0_4 vss {0.15e-15*cap_scale*wire_scale}
Cw_e0_b e0_b vss {0.15e-15*cap_scale*wire_scale}
Cw_e1_1 e1_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_e1_2 e1_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_e1_3 e1_3 vss {0.15e-15*cap_scale*wire_scale}
Cw_e1_b e1_b vss {0.15e-15*cap_scale*wire_scale}
Cw_e2_1 e2_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_e2_2 e2_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_e2_3 e2_3 vss {0.15e-15*cap_scale*wire_scale}
Cw_e3_1 e3_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_e3_2 e3_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_err8 err8 vss {0.15e-15*cap_scale*wire_scale}
Cw_err_f err_f vss {0.15e-15*cap_scale*wire_scale}
Cw_err_fm err_fm vss {0.15e-15*cap_scale*wire_scale}
Cw_err_m err_m vss {0.15e-15*cap_scale*wire_scale}
Cw_err_r err_r vss {0.15e-15*cap_scale*wire_scale}
Cw_err_r1 err_r1 vss {0.15e-15*cap_scale*wire_scale}
Cw_err_r2 err_r2 vss {0.15e-15*cap_scale*wire_scale}
Cw_even_f even_f vss {0.15e-15*cap_scale*wire_scale}
Cw_even_fm even_fm vss {0.15e-15*cap_scale*wire_scale}
Cw_even_r even_r vss {0.15e-15*cap_scale*wire_scale}
Cw_even_r1 even_r1 vss {0.15e-15*cap_scale*wire_scale}
Cw_even_r2 even_r2 vss {0.15e-15*cap_scale*wire_scale}
Cw_odd8 odd8 vss {0.15e-15*cap_scale*wire_scale}
Cw_odd_f odd_f vss {0.15e-15*cap_scale*wire_scale}
Cw_odd_fm odd_fm vss {0.15e-15*cap_scale*wire_scale}
Cw_odd_m odd_m vss {0.15e-15*cap_scale*wire_scale}
Cw_odd_r odd_r vss {0.15e-15*cap_scale*wire_scale}
Cw_odd_r1 odd_r1 vss {0.15e-15*cap_scale*wire_scale}
Cw_odd_r2 odd_r2 vss {0.15e-15*cap_scale*wire_scale}
Cw_q0_1 q0_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_q0_2 q0_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_q0_3 q0_3 vss {0.15e-15*cap_scale*wire_scale}
Cw_q0_4 q0_4 vss {0.15e-15*cap_scale*wire_scale}
Cw_q0_b q0_b vss {0.15e-15*cap_scale*wire_scale}
Cw_q1_1 q1_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_q1_2 q1_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_q1_3 q1_3 vss {0.15e-15*cap_scale*wire_scale}
Cw_q1_b q1_b vss {0.15e-15*cap_scale*wire_scale}
Cw_q2_1 q2_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_q2_2 q2_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_q2_3 q2_3 vss {0.15e-15*cap_scale*wire_scale}
Cw_q2_b q2_b vss {0.15e-15*cap_scale*wire_scale}
Cw_q3_1 q3_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_q3_2 q3_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_q3_3 q3_3 vss {0.15e-15*cap_scale*wire_scale}
Cw_q4_1 q4_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_q4_2 q4_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_q4_3 q4_3 vss {0.15e-15*cap_scale*wire_scale}
Cw_q5_1 q5_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_q5_2 q5_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_q6_1 q6_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_q6_2 q6_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_q7_1 q7_1 vss {0.15e-15*cap_scale*wire_scale}
Cw_q7_2 q7_2 vss {0.15e-15*cap_scale*wire_scale}
Cw_q7_b q7_b vss {0.15e-15*cap_scale*wire_scale}
.ends deserialiser
