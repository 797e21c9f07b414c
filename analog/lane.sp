* Lane
.subckt lane tx_d0 tx_d1 tx_d2 tx_d3 tx_d4 tx_d5 tx_d6 tx_d7 ck8 ck8b txreset driver_enable
+ driver_pd_code0 driver_pd_code1 driver_pd_code2 driver_pd_code3 driver_pd_code4 driver_pu_code0
+ driver_pu_code1 driver_pu_code2 driver_pu_code3 driver_pu_code4 tx_clk2 left_near right_near
+ left_far right_far wck_near wckb_near rx_divider_reset rx_clock_enable termination_code0
+ termination_code1 termination_code2 termination_code3 termination_code4 cal force_hi force_lo
+ thr_hi0 thr_hi1 thr_hi2 thr_hi3 thr_hi4 thr_hi5 thr_lo0 thr_lo1 thr_lo2 thr_lo3 thr_lo4 thr_lo5
+ thr_err0 thr_err1 thr_err2 thr_err3 thr_err4 thr_err5 delay_code0 delay_code1 delay_code2
+ delay_code3 delay_code4 delay_code5 cancel_left0 cancel_left1 cancel_left2 cancel_left3
+ cancel_left4 cancel_right0 cancel_right1 cancel_right2 cancel_right3 cancel_right4 cancel_range
+ trim_ehi0 trim_ehi1 trim_ehi2 trim_ehi3 trim_ehi4 trim_ehi5 trim_elo0 trim_elo1 trim_elo2
+ trim_elo3 trim_elo4 trim_elo5 trim_ohi0 trim_ohi1 trim_ohi2 trim_ohi3 trim_ohi4 trim_ohi5
+ trim_olo0 trim_olo1 trim_olo2 trim_olo3 trim_olo4 trim_olo5 trim_err0 trim_err1 trim_err2
+ trim_err3 trim_err4 trim_err5 rx_q0 rx_q1 rx_q2 rx_q3 rx_q4 rx_q5 rx_q6 rx_q7 rx_e0 rx_e1 rx_e2
+ rx_e3 rx_clk2 vtx vrx vck vss

* transmitter on the victim line
Xtx tx_d0 tx_d1 tx_d2 tx_d3 tx_d4 tx_d5 tx_d6 tx_d7 ck8 ck8b txreset driver_enable driver_pu_code0
+ driver_pu_code1 driver_pu_code2 driver_pu_code3 driver_pu_code4 driver_pd_code0 driver_pd_code1
+ driver_pd_code2 driver_pd_code3 driver_pd_code4 pad_tx tx_clk2 vtx vss transmitter

* channel and forwarded clock pair
Xchannel left_near pad_tx right_near left_far pad_rx right_far vss channel
Xwck wck_near wckb_near wck_far wckb_far vss wck_pair

* receiver
Xrx pad_rx left_far right_far wck_far wckb_far rx_divider_reset rx_clock_enable termination_code0
+ termination_code1 termination_code2 termination_code3 termination_code4 cal force_hi force_lo
+ thr_hi0 thr_hi1 thr_hi2 thr_hi3 thr_hi4 thr_hi5 thr_lo0 thr_lo1 thr_lo2 thr_lo3 thr_lo4 thr_lo5
+ thr_err0 thr_err1 thr_err2 thr_err3 thr_err4 thr_err5 delay_code0 delay_code1 delay_code2
+ delay_code3 delay_code4 delay_code5 cancel_left0 cancel_left1 cancel_left2 cancel_left3
+ cancel_left4 cancel_right0 cancel_right1 cancel_right2 cancel_right3 cancel_right4 cancel_range
+ trim_ehi0 trim_ehi1 trim_ehi2 trim_ehi3 trim_ehi4 trim_ehi5 trim_elo0 trim_elo1 trim_elo2
+ trim_elo3 trim_elo4 trim_elo5 trim_ohi0 trim_ohi1 trim_ohi2 trim_ohi3 trim_ohi4 trim_ohi5
+ trim_olo0 trim_olo1 trim_olo2 trim_olo3 trim_olo4 trim_olo5 trim_err0 trim_err1 trim_err2
+ trim_err3 trim_err4 trim_err5 rx_q0 rx_q1 rx_q2 rx_q3 rx_q4 rx_q5 rx_q6 rx_q7 rx_e0 rx_e1 rx_e2
+ rx_e3 rx_clk2 vrx vck vss receiver
.ends lane

* Decks that hold the codes as DC levels instantiate this lane at the decoded levels.
.subckt lane_core tx_d0 tx_d1 tx_d2 tx_d3 tx_d4 tx_d5 tx_d6 tx_d7 ck8 ck8b txreset en_base en_baseb
+ en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pu0b en_pu1b en_pu2b en_pu3b en_pu4b tx_clk2 left_near
+ right_near left_far right_far wck_near wckb_near rx_divider_reset rx_clock_enable tgb tg0 tg1 tg2
+ tg3 tg4 cal force_hi force_lo hib0 hib1 hib2 hib3 hib4 hib5 lob0 lob1 lob2 lob3 lob4 lob5 erb0
+ erb1 erb2 erb3 erb4 erb5 delay_code0 delay_code1 delay_code2 delay_code3 delay_code4 delay_code5
+ lsign lsignb lgd0 lgd1 lgd2 lgd3 lgi0 lgi1 lgi2 lgi3 lgn0 lgn1 lgn2 lgn3 rsign rsignb rgd0 rgd1
+ rgd2 rgd3 rgi0 rgi1 rgi2 rgi3 rgn0 rgn1 rgn2 rgn3 rangeb ehi_calb ehi_ena0 ehi_ena1 ehi_ena2
+ ehi_ena3 ehi_ena4 ehi_enb0 ehi_enb1 ehi_enb2 ehi_enb3 ehi_enb4 elo_calb elo_ena0 elo_ena1 elo_ena2
+ elo_ena3 elo_ena4 elo_enb0 elo_enb1 elo_enb2 elo_enb3 elo_enb4 ohi_calb ohi_ena0 ohi_ena1 ohi_ena2
+ ohi_ena3 ohi_ena4 ohi_enb0 ohi_enb1 ohi_enb2 ohi_enb3 ohi_enb4 olo_calb olo_ena0 olo_ena1 olo_ena2
+ olo_ena3 olo_ena4 olo_enb0 olo_enb1 olo_enb2 olo_enb3 olo_enb4 err_calb err_ena0 err_ena1 err_ena2
+ err_ena3 err_ena4 err_enb0 err_enb1 err_enb2 err_enb3 err_enb4 rx_q0 rx_q1 rx_q2 rx_q3 rx_q4 rx_q5
+ rx_q6 rx_q7 rx_e0 rx_e1 rx_e2 rx_e3 rx_clk2 vtx vrx vck vss

Xtx tx_d0 tx_d1 tx_d2 tx_d3 tx_d4 tx_d5 tx_d6 tx_d7 ck8 ck8b txreset en_base en_baseb en_pd0 en_pd1
+ en_pd2 en_pd3 en_pd4 en_pu0b en_pu1b en_pu2b en_pu3b en_pu4b pad_tx tx_clk2 vtx vss
+ transmitter_core

* channel and forwarded clock pair
Xchannel left_near pad_tx right_near left_far pad_rx right_far vss channel
Xwck wck_near wckb_near wck_far wckb_far vss wck_pair

Xrx pad_rx left_far right_far wck_far wckb_far rx_divider_reset rx_clock_enable tgb tg0 tg1 tg2 tg3
+ tg4 cal force_hi force_lo hib0 hib1 hib2 hib3 hib4 hib5 lob0 lob1 lob2 lob3 lob4 lob5 erb0 erb1
+ erb2 erb3 erb4 erb5 delay_code0 delay_code1 delay_code2 delay_code3 delay_code4 delay_code5 lsign
+ lsignb lgd0 lgd1 lgd2 lgd3 lgi0 lgi1 lgi2 lgi3 lgn0 lgn1 lgn2 lgn3 rsign rsignb rgd0 rgd1 rgd2
+ rgd3 rgi0 rgi1 rgi2 rgi3 rgn0 rgn1 rgn2 rgn3 rangeb ehi_calb ehi_ena0 ehi_ena1 ehi_ena2 ehi_ena3
+ ehi_ena4 ehi_enb0 ehi_enb1 ehi_enb2 ehi_enb3 ehi_enb4 elo_calb elo_ena0 elo_ena1 elo_ena2 elo_ena3
+ elo_ena4 elo_enb0 elo_enb1 elo_enb2 elo_enb3 elo_enb4 ohi_calb ohi_ena0 ohi_ena1 ohi_ena2 ohi_ena3
+ ohi_ena4 ohi_enb0 ohi_enb1 ohi_enb2 ohi_enb3 ohi_enb4 olo_calb olo_ena0 olo_ena1 olo_ena2 olo_ena3
+ olo_ena4 olo_enb0 olo_enb1 olo_enb2 olo_enb3 olo_enb4 err_calb err_ena0 err_ena1 err_ena2 err_ena3
+ err_ena4 err_enb0 err_enb1 err_enb2 err_enb3 err_enb4 rx_q0 rx_q1 rx_q2 rx_q3 rx_q4 rx_q5 rx_q6
+ rx_q7 rx_e0 rx_e1 rx_e2 rx_e3 rx_clk2 vrx vck vss receiver_core
.ends lane_core
