* Transmitter
.subckt transmitter d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b reset enable
+ code0 code1 code2 code3 code4 pad vdd vss
Xcodes enable code0 code1 code2 code3 code4 en_base en_baseb en_s0 en_s0b en_s1 en_s1b
+ en_s2 en_s2b en_s3 en_s3b en_s4 en_s4b vdd vss driver_codes
Xcore d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b reset en_base en_baseb en_s0 en_s0b en_s1 en_s1b
+ en_s2 en_s2b en_s3 en_s3b en_s4 en_s4b pad vdd vss transmitter_core
.ends transmitter

* The lane takes the driver's segment enables from the logic, so it instantiates this core alone.
.subckt transmitter_core d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b reset en_base en_baseb
+ en_s0 en_s0b en_s1 en_s1b en_s2 en_s2b en_s3 en_s3b en_s4 en_s4b pad vdd vss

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

* clocks
Xdivider ck8 ck8b reset ck4 ck4b ck2 ck2b vdd vss clock_divider

* data path
Xserialiser d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b ck4 ck4b ck2 ck2b serial vdd vss serialiser
Xdriver serial en_base en_baseb en_s0 en_s0b en_s1 en_s1b en_s2 en_s2b en_s3 en_s3b en_s4 en_s4b
+ pad vdd vss driver_core
.ends transmitter_core
