* WCK clock receiver

.subckt clock_receiver wck wckb ck ckb vdd vss

* line termination
Rt_p wck vdd {40*res_scale} $ matches the 40 ohm clock line
Rt_n wckb vdd {40*res_scale} $ matches the 40 ohm clock line

* ac coupling and self-bias
* Coupling drops the pad common mode, and the feedback resistor holds each first stage at
* its own trip point, so the duty cycle follows the input crossing at every corner.
Cc_p wck a_p {40e-15*cap_scale} $ large against the Miller gate load
Cc_n wckb a_n {40e-15*cap_scale} $ large against the Miller gate load
Rf_p b_p a_p {40e3*res_scale} $ bias settles in about 3 ns
Rf_n b_n a_n {40e3*res_scale} $ bias settles in about 3 ns

* first gain stage
Np1p b_p a_p vdd vdd pmos_slvt l=20n nfin=4 $ gain near 4 at 8 GHz on 40 uA
Nn1p b_p a_p vss vss nmos_slvt l=20n nfin=4 $ gain near 4 at 8 GHz on 40 uA
Np1n b_n a_n vdd vdd pmos_slvt l=20n nfin=4 $ gain near 4 at 8 GHz on 40 uA
Nn1n b_n a_n vss vss nmos_slvt l=20n nfin=4 $ gain near 4 at 8 GHz on 40 uA

* second gain stage
Np2p c_p b_p vdd vdd pmos_slvt l=20n nfin=6 $ reaches the rails from 100 mV inputs
Nn2p c_p b_p vss vss nmos_slvt l=20n nfin=6 $ reaches the rails from 100 mV inputs
Np2n c_n b_n vdd vdd pmos_slvt l=20n nfin=6 $ reaches the rails from 100 mV inputs
Nn2n c_n b_n vss vss nmos_slvt l=20n nfin=6 $ reaches the rails from 100 mV inputs

* phase lock between the two paths
Npx1 c_n c_p vdd vdd pmos_lvt l=20n nfin=3 $ half the stage 2 drive, no hysteresis
Nnx1 c_n c_p vss vss nmos_lvt l=20n nfin=3 $ half the stage 2 drive, no hysteresis
Npx2 c_p c_n vdd vdd pmos_lvt l=20n nfin=3 $ half the stage 2 drive, no hysteresis
Nnx2 c_p c_n vss vss nmos_lvt l=20n nfin=3 $ half the stage 2 drive, no hysteresis

* output drivers
Np3p ckb c_p vdd vdd pmos_lvt l=20n nfin=8 $ 5 ps edges into the delay line
Nn3p ckb c_p vss vss nmos_lvt l=20n nfin=8 $ 5 ps edges into the delay line
Np3n ck c_n vdd vdd pmos_lvt l=20n nfin=8 $ 5 ps edges into the delay line
Nn3n ck c_n vss vss nmos_lvt l=20n nfin=8 $ 5 ps edges into the delay line

* wire loads
Cw_ap a_p vss {0.15e-15*cap_scale*wire_scale}
Cw_an a_n vss {0.15e-15*cap_scale*wire_scale}
Cw_bp b_p vss {0.15e-15*cap_scale*wire_scale}
Cw_bn b_n vss {0.15e-15*cap_scale*wire_scale}
Cw_cp c_p vss {0.15e-15*cap_scale*wire_scale}
Cw_cn c_n vss {0.15e-15*cap_scale*wire_scale}
Cw_ck ck vss {1e-15*cap_scale*wire_scale}
Cw_ckb ckb vss {1e-15*cap_scale*wire_scale}

.ends clock_receiver
