* Lane
.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b txreset
+ en_base en_baseb en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pu0b en_pu1b en_pu2b en_pu3b en_pu4b
+ left_near right_near left_far right_far wck_near wckb_near rxreset tgb tg0 tg1 tg2 tg3 tg4
+ cal force_hi force_lo
+ hib0 hib1 hib2 hib3 hib4 hib5 lob0 lob1 lob2 lob3 lob4 lob5
+ erb0 erb1 erb2 erb3 erb4 erb5
+ dl0 dl1 dl2 dl3 dl4 dl5
+ lsign lsignb lgd0 lgd1 lgd2 lgd3 lgi0 lgi1 lgi2 lgi3 lgn0 lgn1 lgn2 lgn3
+ rsign rsignb rgd0 rgd1 rgd2 rgd3 rgi0 rgi1 rgi2 rgi3 rgn0 rgn1 rgn2 rgn3 rangeb
+ calb ehi_ena0 ehi_ena1 ehi_ena2 ehi_ena3 ehi_ena4 ehi_enb0 ehi_enb1 ehi_enb2 ehi_enb3 ehi_enb4
+ elo_ena0 elo_ena1 elo_ena2 elo_ena3 elo_ena4 elo_enb0 elo_enb1 elo_enb2 elo_enb3 elo_enb4
+ ohi_ena0 ohi_ena1 ohi_ena2 ohi_ena3 ohi_ena4 ohi_enb0 ohi_enb1 ohi_enb2 ohi_enb3 ohi_enb4
+ olo_ena0 olo_ena1 olo_ena2 olo_ena3 olo_ena4 olo_enb0 olo_enb1 olo_enb2 olo_enb3 olo_enb4
+ err_ena0 err_ena1 err_ena2 err_ena3 err_ena4 err_enb0 err_enb1 err_enb2 err_enb3 err_enb4
+ q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 e2 e3 ckenable vtx vrx vck vss

* transmitter on the victim line, its driver enables decoded by the logic
Xtx d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b txreset en_base en_baseb en_pd0 en_pd1 en_pd2 en_pd3 en_pd4
+ en_pu0b en_pu1b en_pu2b en_pu3b en_pu4b
+ pad_tx vtx vss transmitter_core

* channel and forwarded clock pair
Xchannel left_near pad_tx right_near left_far pad_rx right_far vss channel
Xwck wck_near wckb_near wck_far wckb_far vss wck_pair

* receiver
Xrx pad_rx left_far right_far wck_far wckb_far rxreset tgb tg0 tg1 tg2 tg3 tg4 cal force_hi force_lo
+ hib0 hib1 hib2 hib3 hib4 hib5 lob0 lob1 lob2 lob3 lob4 lob5
+ erb0 erb1 erb2 erb3 erb4 erb5
+ dl0 dl1 dl2 dl3 dl4 dl5
+ lsign lsignb lgd0 lgd1 lgd2 lgd3 lgi0 lgi1 lgi2 lgi3 lgn0 lgn1 lgn2 lgn3
+ rsign rsignb rgd0 rgd1 rgd2 rgd3 rgi0 rgi1 rgi2 rgi3 rgn0 rgn1 rgn2 rgn3 rangeb
+ calb ehi_ena0 ehi_ena1 ehi_ena2 ehi_ena3 ehi_ena4 ehi_enb0 ehi_enb1 ehi_enb2 ehi_enb3 ehi_enb4
+ elo_ena0 elo_ena1 elo_ena2 elo_ena3 elo_ena4 elo_enb0 elo_enb1 elo_enb2 elo_enb3 elo_enb4
+ ohi_ena0 ohi_ena1 ohi_ena2 ohi_ena3 ohi_ena4 ohi_enb0 ohi_enb1 ohi_enb2 ohi_enb3 ohi_enb4
+ olo_ena0 olo_ena1 olo_ena2 olo_ena3 olo_ena4 olo_enb0 olo_enb1 olo_enb2 olo_enb3 olo_enb4
+ err_ena0 err_ena1 err_ena2 err_ena3 err_ena4 err_enb0 err_enb1 err_enb2 err_enb3 err_enb4
+ q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 e2 e3 ckenable vrx vck vss receiver
.ends lane
