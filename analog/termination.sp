* Termination

.subckt termination pad enable vdd vss

* drive the switch gate
Nen_p enb enable vdd vdd pmos_lvt l=20n nfin=4 $ static, settles the switch gate in about 1 ns
Nen_n enb enable vss vss nmos_lvt l=20n nfin=4 $ static, settles the switch gate in about 1 ns

* connect the resistor to the supply
* The switch sits on the supply side so its gate sees the full VDD and its drain capacitance
* is hidden behind the resistor.
Nsw rt enb vdd vdd pmos_slvt l=20n nfin=2640 $ about 2.5 ohm at tt, slvt for the lowest on-resistance a fin
Rterm rt pad {37.5*res_scale} $ 40 ohm less the switch at tt

* load the wires
Cw_enb enb vss {0.15e-15*cap_scale*wire_scale}
Cw_rt rt vss {0.15e-15*cap_scale*wire_scale}
Cw_pad pad vss {1e-15*cap_scale*wire_scale}

.ends termination
