* Transmitter
.subckt transmitter d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b reset enable
+ code0 code1 code2 code3 code4 pad vdd vss

* clocks
Xdivider ck8 ck8b reset ck4 ck4b ck2 ck2b vdd vss clock_divider

* data path
Xserialiser d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b ck4 ck4b ck2 ck2b serial vdd vss serialiser
Xdriver serial enable code0 code1 code2 code3 code4 pad vdd vss driver
.ends transmitter
