* Clock buffer

.subckt clock_buffer ck ckb cko ckob vdd vss

* pre-drivers
Np1t mt ck vdd vdd pmos_lvt l=20n nfin=12 $ fan-out 4 into the cko driver
Nn1t mt ck vss vss nmos_lvt l=20n nfin=12 $ fan-out 4 into the cko driver
Np1c mc ckb vdd vdd pmos_lvt l=20n nfin=12 $ fan-out 4 into the ckob driver
Nn1c mc ckb vss vss nmos_lvt l=20n nfin=12 $ fan-out 4 into the ckob driver

* phase lock
Npxt mc mt vdd vdd pmos_lvt l=20n nfin=2 $ pulls the two phases into line
Nnxt mc mt vss vss nmos_lvt l=20n nfin=2 $ pulls the two phases into line
Npxc mt mc vdd vdd pmos_lvt l=20n nfin=2 $ pulls the two phases into line
Nnxc mt mc vss vss nmos_lvt l=20n nfin=2 $ pulls the two phases into line

* output drivers
Np2t cko mt vdd vdd pmos_lvt l=20n nfin=51 $ 23 fF within 15 ps at ss
Nn2t cko mt vss vss nmos_lvt l=20n nfin=51 $ as wide as the pull-up, evens rise and fall at ss
Np2c ckob mc vdd vdd pmos_lvt l=20n nfin=51 $ same as the cko driver into the balanced load
Nn2c ckob mc vss vss nmos_lvt l=20n nfin=51 $ same as the cko driver into the balanced load

* balance the deserialiser's clock pin
* cko alone drives the deserialiser's 2-fin clock inverter, so ckob drives a copy of it with the
* gates of that inverter's next stage as its load.
Nbal_n bal ckob vss vss nmos_lvt l=20n nfin=2 $ the deserialiser's ck8 inverter
Nbal_p bal ckob vdd vdd pmos_lvt l=20n nfin=2 $ the deserialiser's ck8 inverter
Cbal bal vss {0.3e-15*cap_scale} $ 6 fins of gate in the deserialiser's next stage

* wire loads
Cw_mt mt vss {0.15e-15*cap_scale*wire_scale}
Cw_bal bal vss {0.15e-15*cap_scale*wire_scale}
Cw_mc mc vss {0.15e-15*cap_scale*wire_scale}
Cw_cko cko vss {3e-15*cap_scale*wire_scale}
Cw_ckob ckob vss {3e-15*cap_scale*wire_scale}

.ends clock_buffer
