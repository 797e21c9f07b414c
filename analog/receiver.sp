* Receiver
.subckt receiver pad left right wck wckb reset tgb tg0 tg1 tg2 tg3 tg4 cal force_hi force_lo
+ hib0 hib1 hib2 hib3 hib4 hib5 lob0 lob1 lob2 lob3 lob4 lob5
+ erb0 erb1 erb2 erb3 erb4 erb5
+ dl0 dl1 dl2 dl3 dl4 dl5
+ lsign lsignb lgd0 lgd1 lgd2 lgd3 lgi0 lgi1 lgi2 lgi3 lgn0 lgn1 lgn2 lgn3
+ rsign rsignb rgd0 rgd1 rgd2 rgd3 rgi0 rgi1 rgi2 rgi3 rgn0 rgn1 rgn2 rgn3 rangeb
+ ehi_ts ehi_t0 ehi_t1 ehi_t2 ehi_t3 ehi_t4 elo_ts elo_t0 elo_t1 elo_t2 elo_t3 elo_t4
+ ohi_ts ohi_t0 ohi_t1 ohi_t2 ohi_t3 ohi_t4 olo_ts olo_t0 olo_t1 olo_t2 olo_t3 olo_t4
+ err_ts err_t0 err_t1 err_t2 err_t3 err_t4
+ q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 e2 e3 ckenable vdd vck vss

* The logic's registers give the DACs their complement codes, the canceller its decoded gate
* levels and the termination its leg gates, so no static decoder runs in the lane.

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
Xehi rx_in thr_hi cko cal ehi_ts ehi_t0 ehi_t1 ehi_t2 ehi_t3 ehi_t4 eh ehb vdd vss slicer
Xelo rx_in thr_lo cko cal elo_ts elo_t0 elo_t1 elo_t2 elo_t3 elo_t4 el elb vdd vss slicer
Xohi rx_in thr_hi ckob cal ohi_ts ohi_t0 ohi_t1 ohi_t2 ohi_t3 ohi_t4 oh ohb vdd vss slicer
Xolo rx_in thr_lo ckob cal olo_ts olo_t0 olo_t1 olo_t2 olo_t3 olo_t4 ol olb vdd vss slicer
Xerr rx_in thr_err cko cal err_ts err_t0 err_t1 err_t2 err_t3 err_t4 err errb vdd vss slicer

* decisions
Xdfe_select eh ehb el elb oh ohb ol olb cko ckob force_hi force_lo even odd vdd vss dfe_select
Xdeserialiser even odd err cko ck4 ck2 q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 e2 e3 vdd vss deserialiser
.ends receiver
