* Lane
.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b txreset enable code0 code1 code2 code3 code4
+ left_near right_near left_far right_far wck_near wckb_near rxreset ten cal force_hi force_lo
+ hi0 hi1 hi2 hi3 hi4 hi5 lo0 lo1 lo2 lo3 lo4 lo5 er0 er1 er2 er3 er4 er5
+ dl0 dl1 dl2 dl3 dl4 dl5 lsign l0 l1 l2 l3 rsign r0 r1 r2 r3
+ ehi_ts ehi_t0 ehi_t1 ehi_t2 ehi_t3 ehi_t4 elo_ts elo_t0 elo_t1 elo_t2 elo_t3 elo_t4
+ ohi_ts ohi_t0 ohi_t1 ohi_t2 ohi_t3 ohi_t4 olo_ts olo_t0 olo_t1 olo_t2 olo_t3 olo_t4
+ err_ts err_t0 err_t1 err_t2 err_t3 err_t4
+ q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 e2 e3 vtx vrx vck vss

* transmitter on the victim line
Xtx d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b txreset enable code0 code1 code2 code3 code4 pad_tx vtx vss
+ transmitter

* channel and forwarded clock pair
Xchannel left_near pad_tx right_near left_far pad_rx right_far vss channel
Xwck wck_near wckb_near wck_far wckb_far vss wck_pair

* receiver
Xrx pad_rx left_far right_far wck_far wckb_far rxreset ten cal force_hi force_lo
+ hi0 hi1 hi2 hi3 hi4 hi5 lo0 lo1 lo2 lo3 lo4 lo5 er0 er1 er2 er3 er4 er5
+ dl0 dl1 dl2 dl3 dl4 dl5 lsign l0 l1 l2 l3 rsign r0 r1 r2 r3
+ ehi_ts ehi_t0 ehi_t1 ehi_t2 ehi_t3 ehi_t4 elo_ts elo_t0 elo_t1 elo_t2 elo_t3 elo_t4
+ ohi_ts ohi_t0 ohi_t1 ohi_t2 ohi_t3 ohi_t4 olo_ts olo_t0 olo_t1 olo_t2 olo_t3 olo_t4
+ err_ts err_t0 err_t1 err_t2 err_t3 err_t4
+ q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 e2 e3 vrx vck vss receiver
.ends lane
