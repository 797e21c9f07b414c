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
+ ehi_ts ehi_t0 ehi_t1 ehi_t2 ehi_t3 ehi_t4 elo_ts elo_t0 elo_t1 elo_t2 elo_t3 elo_t4
+ ohi_ts ohi_t0 ohi_t1 ohi_t2 ohi_t3 ohi_t4 olo_ts olo_t0 olo_t1 olo_t2 olo_t3 olo_t4
+ err_ts err_t0 err_t1 err_t2 err_t3 err_t4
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
+ ehi_ts ehi_t0 ehi_t1 ehi_t2 ehi_t3 ehi_t4 elo_ts elo_t0 elo_t1 elo_t2 elo_t3 elo_t4
+ ohi_ts ohi_t0 ohi_t1 ohi_t2 ohi_t3 ohi_t4 olo_ts olo_t0 olo_t1 olo_t2 olo_t3 olo_t4
+ err_ts err_t0 err_t1 err_t2 err_t3 err_t4
+ q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 e2 e3 ckenable vrx vck vss receiver
.ends lane
