* Transmitter
.subckt transmitter d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b reset enable
+ pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad tx_clk2 vdd vss
Xcodes enable pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 en_base en_baseb en_pd0 en_pd1 en_pd2 en_pd3 en_pd4
+ en_pu0b en_pu1b en_pu2b en_pu3b en_pu4b vdd vss driver_codes
Xcore d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b reset en_base en_baseb en_pd0 en_pd1 en_pd2 en_pd3 en_pd4
+ en_pu0b en_pu1b en_pu2b en_pu3b en_pu4b pad tx_clk2 vdd vss transmitter_core
.ends transmitter

.subckt transmitter_core d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b reset en_base en_baseb
+ en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pu0b en_pu1b en_pu2b en_pu3b en_pu4b pad tx_clk2 vdd vss

* wire loads on the nets that arrive from outside
Cw_ck8 ck8 vss {3e-15*cap_scale*wire_scale}
Cw_ck8b ck8b vss {3e-15*cap_scale*wire_scale}
Cw_reset reset vss {1e-15*cap_scale*wire_scale}
Cw_d0 d0 vss {1e-15*cap_scale*wire_scale}
Cw_d1 d1 vss {1e-15*cap_scale*wire_scale}
Cw_d2 d2 vss {1e-15*cap_scale*wire_scale}
Cw_d3 d3 vss {1e-15*cap_scale*wire_scale}
Cw_d4 d4 vss {1e-15*cap_scale*wire_scale}
Cw_d5 d5 vss {1e-15*cap_scale*wire_scale}
Cw_d6 d6 vss {1e-15*cap_scale*wire_scale}
Cw_d7 d7 vss {1e-15*cap_scale*wire_scale}

* wire load on the word clock that leaves for the logic's TX gearbox
Cw_tx_clk2 tx_clk2 vss {1e-15*cap_scale*wire_scale}

* clocks
Xdivider ck8 ck8b reset ck4 ck4b tx_clk2 ck2b vdd vss clock_divider

* data path
Xserialiser d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b ck4 ck4b tx_clk2 ck2b serial vdd vss serialiser
Xdriver serial en_base en_baseb en_pd0 en_pd1 en_pd2 en_pd3 en_pd4 en_pu0b en_pu1b en_pu2b en_pu3b en_pu4b
+ pad vdd vss driver_core
.ends transmitter_core
