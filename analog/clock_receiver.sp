* WCK clock receiver

.subckt clock_receiver wck wckb enable ck ckb vdd vss

* line termination
* The legs meet at a centre tap held by a capacitor, so no DC current flows. 2 pF keeps the tap
* within 5 ohm of ground up to the 17 GHz of the WCK edges, where skew between the lines leaves
* common mode, and settles the tap in 80 ps when WCK starts.
Rt_p wck tap {40*res_scale} $ matches the 40 ohm clock line
Rt_n wckb tap {40*res_scale} $ matches the 40 ohm clock line
Ct tap vss {2e-12*cap_scale} $ centre tap, AC ground

* enable complement
Npen enableb enable vdd vdd pmos_lvt l=20n nfin=1 $ static control
Nnen enableb enable vss vss nmos_lvt l=20n nfin=1 $ static control

* ac coupling and self-bias
* Coupling drops the pad common mode, and the feedback resistor holds each first stage at
* its own trip point, so the duty cycle follows the input crossing at every corner.
Cc_p wck a_p {40e-15*cap_scale} $ large against the Miller gate load
Cc_n wckb a_n {40e-15*cap_scale} $ large against the Miller gate load
Rf_p b_p a_p {40e3*res_scale} $ bias settles in about 3 ns
Rf_n b_n a_n {40e3*res_scale} $ bias settles in about 3 ns

* first gain stage
* Both first stages share one header and one footer, which cut the crowbar current in idle.
Nh1 s1_p enableb vdd vdd pmos_slvt l=20n nfin=16 $ header, small drop at 80 uA
Nf1 s1_n enable vss vss nmos_slvt l=20n nfin=16 $ footer, small drop at 80 uA
Np1p b_p a_p s1_p vdd pmos_slvt l=20n nfin=4 $ gain near 4 at 8 GHz on 40 uA
Nn1p b_p a_p s1_n vss nmos_slvt l=20n nfin=4 $ gain near 4 at 8 GHz on 40 uA
Np1n b_n a_n s1_p vdd pmos_slvt l=20n nfin=4 $ gain near 4 at 8 GHz on 40 uA
Nn1n b_n a_n s1_n vss nmos_slvt l=20n nfin=4 $ gain near 4 at 8 GHz on 40 uA

* park the second stage in idle
* b_p low and b_n high hold ck high and ckb low, so no later stage sits at its trip point.
Npark_p b_p enableb vss vss nmos_lvt l=20n nfin=1 $ weak, off while running
Npark_n b_n enable vdd vdd pmos_lvt l=20n nfin=1 $ weak, off while running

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
Cw_en enableb vss {0.15e-15*cap_scale*wire_scale}
Cw_s1p s1_p vss {0.15e-15*cap_scale*wire_scale}
Cw_s1n s1_n vss {0.15e-15*cap_scale*wire_scale}
Cw_ap a_p vss {0.15e-15*cap_scale*wire_scale}
Cw_an a_n vss {0.15e-15*cap_scale*wire_scale}
Cw_bp b_p vss {0.15e-15*cap_scale*wire_scale}
Cw_bn b_n vss {0.15e-15*cap_scale*wire_scale}
Cw_cp c_p vss {0.15e-15*cap_scale*wire_scale}
Cw_cn c_n vss {0.15e-15*cap_scale*wire_scale}
Cw_ck ck vss {1e-15*cap_scale*wire_scale}
Cw_ckb ckb vss {1e-15*cap_scale*wire_scale}

.ends clock_receiver
