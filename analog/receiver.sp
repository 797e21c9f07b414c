* Receiver
.subckt receiver pad left right wck wckb rx_divider_reset rx_clock_enable termination_code0
+ termination_code1 termination_code2 termination_code3 termination_code4 cal force_hi force_lo
+ thr_hi0 thr_hi1 thr_hi2 thr_hi3 thr_hi4 thr_hi5 thr_lo0 thr_lo1 thr_lo2 thr_lo3 thr_lo4 thr_lo5
+ thr_err0 thr_err1 thr_err2 thr_err3 thr_err4 thr_err5 delay_code0 delay_code1 delay_code2
+ delay_code3 delay_code4 delay_code5 cancel_left0 cancel_left1 cancel_left2 cancel_left3
+ cancel_left4 cancel_right0 cancel_right1 cancel_right2 cancel_right3 cancel_right4 cancel_range
+ trim_ehi0 trim_ehi1 trim_ehi2 trim_ehi3 trim_ehi4 trim_ehi5 trim_elo0 trim_elo1 trim_elo2
+ trim_elo3 trim_elo4 trim_elo5 trim_ohi0 trim_ohi1 trim_ohi2 trim_ohi3 trim_ohi4 trim_ohi5
+ trim_olo0 trim_olo1 trim_olo2 trim_olo3 trim_olo4 trim_olo5 trim_err0 trim_err1 trim_err2
+ trim_err3 trim_err4 trim_err5 rx_q0 rx_q1 rx_q2 rx_q3 rx_q4 rx_q5 rx_q6 rx_q7 rx_e0 rx_e1 rx_e2
+ rx_e3 rx_clk2 vrx vck vss

* The data supply is named vrx here because ngspice reads a node from the 100th of an instance
* line on as an expression, so a node named vdd there would become the parameter vdd.

* code decoders
Xtermination_codes termination_code0 termination_code1 termination_code2 termination_code3
+ termination_code4 tgb tg0 tg1 tg2 tg3 tg4 vrx vss termination_codes
Xdac_hi_codes thr_hi0 thr_hi1 thr_hi2 thr_hi3 thr_hi4 thr_hi5
+ hib0 hib1 hib2 hib3 hib4 hib5 vrx vss ref_dac_codes
Xdac_lo_codes thr_lo0 thr_lo1 thr_lo2 thr_lo3 thr_lo4 thr_lo5
+ lob0 lob1 lob2 lob3 lob4 lob5 vrx vss ref_dac_codes
Xdac_err_codes thr_err0 thr_err1 thr_err2 thr_err3 thr_err4 thr_err5
+ erb0 erb1 erb2 erb3 erb4 erb5 vrx vss ref_dac_codes
Xcanceller_codes cancel_left4 cancel_left0 cancel_left1 cancel_left2 cancel_left3 cancel_right4
+ cancel_right0 cancel_right1 cancel_right2 cancel_right3 cancel_range lsignb lgd0 lgd1 lgd2 lgd3
+ lgi0 lgi1 lgi2 lgi3 lgn0 lgn1 lgn2 lgn3 rsignb rgd0 rgd1 rgd2 rgd3 rgi0 rgi1 rgi2 rgi3 rgn0 rgn1
+ rgn2 rgn3 rangeb vrx vss fext_canceller_codes
Xehi_codes cal trim_ehi5 trim_ehi0 trim_ehi1 trim_ehi2 trim_ehi3 trim_ehi4 ehi_calb ehi_ena0
+ ehi_ena1 ehi_ena2 ehi_ena3 ehi_ena4 ehi_enb0 ehi_enb1 ehi_enb2 ehi_enb3 ehi_enb4 vrx vss
+ slicer_codes
Xelo_codes cal trim_elo5 trim_elo0 trim_elo1 trim_elo2 trim_elo3 trim_elo4 elo_calb elo_ena0
+ elo_ena1 elo_ena2 elo_ena3 elo_ena4 elo_enb0 elo_enb1 elo_enb2 elo_enb3 elo_enb4 vrx vss
+ slicer_codes
Xohi_codes cal trim_ohi5 trim_ohi0 trim_ohi1 trim_ohi2 trim_ohi3 trim_ohi4 ohi_calb ohi_ena0
+ ohi_ena1 ohi_ena2 ohi_ena3 ohi_ena4 ohi_enb0 ohi_enb1 ohi_enb2 ohi_enb3 ohi_enb4 vrx vss
+ slicer_codes
Xolo_codes cal trim_olo5 trim_olo0 trim_olo1 trim_olo2 trim_olo3 trim_olo4 olo_calb olo_ena0
+ olo_ena1 olo_ena2 olo_ena3 olo_ena4 olo_enb0 olo_enb1 olo_enb2 olo_enb3 olo_enb4 vrx vss
+ slicer_codes
Xerr_codes cal trim_err5 trim_err0 trim_err1 trim_err2 trim_err3 trim_err4 err_calb err_ena0
+ err_ena1 err_ena2 err_ena3 err_ena4 err_enb0 err_enb1 err_enb2 err_enb3 err_enb4 vrx vss
+ slicer_codes

* analog core at the decoded levels
Xcore pad left right wck wckb rx_divider_reset rx_clock_enable tgb tg0 tg1 tg2 tg3 tg4 cal force_hi
+ force_lo hib0 hib1 hib2 hib3 hib4 hib5 lob0 lob1 lob2 lob3 lob4 lob5 erb0 erb1 erb2 erb3 erb4 erb5
+ delay_code0 delay_code1 delay_code2 delay_code3 delay_code4 delay_code5 cancel_left4 lsignb lgd0
+ lgd1 lgd2 lgd3 lgi0 lgi1 lgi2 lgi3 lgn0 lgn1 lgn2 lgn3 cancel_right4 rsignb rgd0 rgd1 rgd2 rgd3
+ rgi0 rgi1 rgi2 rgi3 rgn0 rgn1 rgn2 rgn3 rangeb ehi_calb ehi_ena0 ehi_ena1 ehi_ena2 ehi_ena3
+ ehi_ena4 ehi_enb0 ehi_enb1 ehi_enb2 ehi_enb3 ehi_enb4 elo_calb elo_ena0 elo_ena1 elo_ena2 elo_ena3
+ elo_ena4 elo_enb0 elo_enb1 elo_enb2 elo_enb3 elo_enb4 ohi_calb ohi_ena0 ohi_ena1 ohi_ena2 ohi_ena3
+ ohi_ena4 ohi_enb0 ohi_enb1 ohi_enb2 ohi_enb3 ohi_enb4 olo_calb olo_ena0 olo_ena1 olo_ena2 olo_ena3
+ olo_ena4 olo_enb0 olo_enb1 olo_enb2 olo_enb3 olo_enb4 err_calb err_ena0 err_ena1 err_ena2 err_ena3
+ err_ena4 err_enb0 err_enb1 err_enb2 err_enb3 err_enb4 rx_q0 rx_q1 rx_q2 rx_q3 rx_q4 rx_q5 rx_q6
+ rx_q7 rx_e0 rx_e1 rx_e2 rx_e3 rx_clk2 vrx vck vss receiver_core
.ends receiver

* Decks that hold the codes as DC levels instantiate this core, at the levels that the
* decoders above give, because a transistor that holds a code costs a deck as much CPU as one
* that switches.
.subckt receiver_core pad left right wck wckb rx_divider_reset rx_clock_enable tgb tg0 tg1 tg2 tg3
+ tg4 cal force_hi force_lo hib0 hib1 hib2 hib3 hib4 hib5 lob0 lob1 lob2 lob3 lob4 lob5 erb0 erb1
+ erb2 erb3 erb4 erb5 delay_code0 delay_code1 delay_code2 delay_code3 delay_code4 delay_code5 lsign
+ lsignb lgd0 lgd1 lgd2 lgd3 lgi0 lgi1 lgi2 lgi3 lgn0 lgn1 lgn2 lgn3 rsign rsignb rgd0 rgd1 rgd2
+ rgd3 rgi0 rgi1 rgi2 rgi3 rgn0 rgn1 rgn2 rgn3 rangeb ehi_calb ehi_ena0 ehi_ena1 ehi_ena2 ehi_ena3
+ ehi_ena4 ehi_enb0 ehi_enb1 ehi_enb2 ehi_enb3 ehi_enb4 elo_calb elo_ena0 elo_ena1 elo_ena2 elo_ena3
+ elo_ena4 elo_enb0 elo_enb1 elo_enb2 elo_enb3 elo_enb4 ohi_calb ohi_ena0 ohi_ena1 ohi_ena2 ohi_ena3
+ ohi_ena4 ohi_enb0 ohi_enb1 ohi_enb2 ohi_enb3 ohi_enb4 olo_calb olo_ena0 olo_ena1 olo_ena2 olo_ena3
+ olo_ena4 olo_enb0 olo_enb1 olo_enb2 olo_enb3 olo_enb4 err_calb err_ena0 err_ena1 err_ena2 err_ena3
+ err_ena4 err_enb0 err_enb1 err_enb2 err_enb3 err_enb4 rx_q0 rx_q1 rx_q2 rx_q3 rx_q4 rx_q5 rx_q6
+ rx_q7 rx_e0 rx_e1 rx_e2 rx_e3 rx_clk2 vdd vck vss

* input network
Xtermination pad tgb tg0 tg1 tg2 tg3 tg4 vdd vss termination_core
Rs pad rx_in {330*res_scale} $ secondary ESD resistor, and the canceller gain is C*(R_s + 20 ohm)
Cw_rx_in rx_in vss {1e-15*cap_scale*wire_scale}
Xcanceller left right rx_in lsign lsignb lgd0 lgd1 lgd2 lgd3 lgi0 lgi1 lgi2 lgi3 lgn0 lgn1 lgn2 lgn3
+ rsign rsignb rgd0 rgd1 rgd2 rgd3 rgi0 rgi1 rgi2 rgi3 rgn0 rgn1 rgn2 rgn3 rangeb linv rinv vdd vss
+ fext_canceller_core

* thresholds
Xdac_hi hib0 hib1 hib2 hib3 hib4 hib5 thr_hi vdd vss ref_dac_core
Xdac_lo lob0 lob1 lob2 lob3 lob4 lob5 thr_lo vdd vss ref_dac_core
Xdac_err erb0 erb1 erb2 erb3 erb4 erb5 thr_err vdd vss ref_dac_core

* clock path
Cw_rx_clock_enable rx_clock_enable vss {1e-15*cap_scale*wire_scale}
Xclock_receiver wck wckb rx_clock_enable ckr ckrb vck vss clock_receiver
Xdelay_line ckr ckrb delay_code0 delay_code1 delay_code2 delay_code3 delay_code4 delay_code5
+ ckd ckdb vck vss delay_line
Xclock_buffer ckd ckdb cko ckob vck vss clock_buffer
Cw_rx_divider_reset rx_divider_reset vss {1e-15*cap_scale*wire_scale}
Xdivider cko ckob rx_divider_reset ck4 ck4b rx_clk2 ck2b vck vss clock_divider

* wire load on the word clock that leaves for the logic's RX gearbox
Cw_rx_clk2 rx_clk2 vss {1e-15*cap_scale*wire_scale}

* slicers, even on cko and odd on ckob
Xehi rx_in thr_hi cko cal ehi_calb ehi_ena0 ehi_ena1 ehi_ena2 ehi_ena3 ehi_ena4
+ ehi_enb0 ehi_enb1 ehi_enb2 ehi_enb3 ehi_enb4 eh ehb vdd vss slicer_core
Xelo rx_in thr_lo cko cal elo_calb elo_ena0 elo_ena1 elo_ena2 elo_ena3 elo_ena4
+ elo_enb0 elo_enb1 elo_enb2 elo_enb3 elo_enb4 el elb vdd vss slicer_core
Xohi rx_in thr_hi ckob cal ohi_calb ohi_ena0 ohi_ena1 ohi_ena2 ohi_ena3 ohi_ena4
+ ohi_enb0 ohi_enb1 ohi_enb2 ohi_enb3 ohi_enb4 oh ohb vdd vss slicer_core
Xolo rx_in thr_lo ckob cal olo_calb olo_ena0 olo_ena1 olo_ena2 olo_ena3 olo_ena4
+ olo_enb0 olo_enb1 olo_enb2 olo_enb3 olo_enb4 ol olb vdd vss slicer_core
Xerr rx_in thr_err cko cal err_calb err_ena0 err_ena1 err_ena2 err_ena3 err_ena4
+ err_enb0 err_enb1 err_enb2 err_enb3 err_enb4 err errb vdd vss slicer_core

* dummy error slicer on ckob
* The error slicer alone would give rx_in a kickback at the cko instants that the ckob instants
* do not see, and move the odd opening off the shared thresholds. The dummy copies its input,
* threshold, trim bank, clock and output loads, and its decisions are not used.
Xdummy rx_in thr_err ckob cal err_calb err_ena0 err_ena1 err_ena2 err_ena3 err_ena4
+ err_enb0 err_enb1 err_enb2 err_enb3 err_enb4 dummy dummyb vdd vss slicer_core
Ndummy_loadn dummy_load dummy vss vss nmos_lvt l=20n nfin=2 $ the deserialiser latch input on err
Ndummy_loadp dummy_load dummy vdd vdd pmos_lvt l=20n nfin=2 $ the deserialiser latch input on err
Cw_dummy_load dummy_load vss {0.15e-15*cap_scale*wire_scale}

* decisions
Xdfe_select eh ehb el elb oh ohb ol olb cko ckob force_hi force_lo even odd vdd vss dfe_select
Xdeserialiser even odd err cko ck4 rx_clk2 rx_q0 rx_q1 rx_q2 rx_q3 rx_q4 rx_q5 rx_q6 rx_q7
+ rx_e0 rx_e1 rx_e2 rx_e3 vdd vss deserialiser
.ends receiver_core
