* Receiver
.subckt receiver pad left right wck wckb reset tgb tg0 tg1 tg2 tg3 tg4 cal force_hi force_lo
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
+ q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 e2 e3 ckenable vdd vck vss

* The logic's registers give the DACs their complement codes, the canceller its decoded gate
* levels, the termination its leg gates and the slicers their cal complement and trim bank
* enables, so no static decoder runs in the lane. The lane deck defines slicer_core as the
* slicer cell without its cal and trim decode.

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
Cw_ckenable ckenable vss {1e-15*cap_scale*wire_scale}
Xclock_receiver wck wckb ckenable ckr ckrb vck vss clock_receiver
Xdelay_line ckr ckrb dl0 dl1 dl2 dl3 dl4 dl5 ckd ckdb vck vss delay_line
Xclock_buffer ckd ckdb cko ckob vck vss clock_buffer
Cw_reset reset vss {1e-15*cap_scale*wire_scale}
Xdivider cko ckob reset ck4 ck4b ck2 ck2b vck vss clock_divider

* slicers, even on cko and odd on ckob
Xehi rx_in thr_hi cko cal calb ehi_ena0 ehi_ena1 ehi_ena2 ehi_ena3 ehi_ena4
+ ehi_enb0 ehi_enb1 ehi_enb2 ehi_enb3 ehi_enb4 eh ehb vdd vss slicer_core
Xelo rx_in thr_lo cko cal calb elo_ena0 elo_ena1 elo_ena2 elo_ena3 elo_ena4
+ elo_enb0 elo_enb1 elo_enb2 elo_enb3 elo_enb4 el elb vdd vss slicer_core
Xohi rx_in thr_hi ckob cal calb ohi_ena0 ohi_ena1 ohi_ena2 ohi_ena3 ohi_ena4
+ ohi_enb0 ohi_enb1 ohi_enb2 ohi_enb3 ohi_enb4 oh ohb vdd vss slicer_core
Xolo rx_in thr_lo ckob cal calb olo_ena0 olo_ena1 olo_ena2 olo_ena3 olo_ena4
+ olo_enb0 olo_enb1 olo_enb2 olo_enb3 olo_enb4 ol olb vdd vss slicer_core
Xerr rx_in thr_err cko cal calb err_ena0 err_ena1 err_ena2 err_ena3 err_ena4
+ err_enb0 err_enb1 err_enb2 err_enb3 err_enb4 err errb vdd vss slicer_core

* dummy error slicer on ckob
* The error slicer alone would give rx_in a kickback at the cko instants that the ckob instants
* do not see, and move the odd opening off the shared thresholds. The dummy copies its input,
* threshold, trim bank, clock and output loads, and its decisions are not used.
Xdummy rx_in thr_err ckob cal calb err_ena0 err_ena1 err_ena2 err_ena3 err_ena4
+ err_enb0 err_enb1 err_enb2 err_enb3 err_enb4 dummy dummyb vdd vss slicer_core
Ndummy_loadn dummy_load dummy vss vss nmos_lvt l=20n nfin=2 $ the deserialiser latch input on err
Ndummy_loadp dummy_load dummy vdd vdd pmos_lvt l=20n nfin=2 $ the deserialiser latch input on err
Cw_dummy_load dummy_load vss {0.15e-15*cap_scale*wire_scale}

* decisions
Xdfe_select eh ehb el elb oh ohb ol olb cko ckob force_hi force_lo even odd vdd vss dfe_select
Xdeserialiser even odd err cko ck4 ck2 q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 e2 e3 vdd vss deserialiser
.ends receiver
