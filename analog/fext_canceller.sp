* FEXT canceller

.subckt fext_canceller left right sum lsign l0 l1 l2 l3 rsign r0 r1 r2 r3 range vdd vss
Xcodes lsign l0 l1 l2 l3 rsign r0 r1 r2 r3 range lsign_b lgd0 lgd1 lgd2 lgd3 lgi0 lgi1 lgi2 lgi3 lgn0 lgn1 lgn2 lgn3
+ rsign_b rgd0 rgd1 rgd2 rgd3 rgi0 rgi1 rgi2 rgi3 rgn0 rgn1 rgn2 rgn3 range_b vdd vss fext_canceller_codes
Xcore left right sum lsign lsign_b lgd0 lgd1 lgd2 lgd3 lgi0 lgi1 lgi2 lgi3 lgn0 lgn1 lgn2 lgn3
+ rsign rsign_b rgd0 rgd1 rgd2 rgd3 rgi0 rgi1 rgi2 rgi3 rgn0 rgn1 rgn2 rgn3 range_b linv rinv vdd vss
+ fext_canceller_core
.ends fext_canceller

.subckt fext_canceller_codes lsign l0 l1 l2 l3 rsign r0 r1 r2 r3 range
+ lsign_b lgd0 lgd1 lgd2 lgd3 lgi0 lgi1 lgi2 lgi3 lgn0 lgn1 lgn2 lgn3
+ rsign_b rgd0 rgd1 rgd2 rgd3 rgi0 rgi1 rgi2 rgi3 rgn0 rgn1 rgn2 rgn3 range_b vdd vss

* range decode
* The logic sets range when the termination's calibration code is below RANGE_BELOW (17), found
* at tt 15, ff 7, ss 26, ss with res_scale 0.85 and cap_scale 0.90 15, and ff with 1.15 and 1.10 18.
Nrangep range_b range vdd vdd pmos_lvt l=20n nfin=1 $ static, drives only bootstrap resistors
Nrangen range_b range vss vss nmos_lvt l=20n nfin=1

* left sign decode
Nlsbp lsign_b lsign vdd vdd pmos_lvt l=20n nfin=4 $ turns the 13 fF header gate on in about 30 ps
Nlsbn lsign_b lsign vss vss nmos_lvt l=20n nfin=4

* left gate drive, nand of bit and sign
Nlgp0a lgd0 l0 vdd vdd pmos_lvt l=20n nfin=1 $ pad switch on when bit set and sign 0
Nlgp0b lgd0 lsign_b vdd vdd pmos_lvt l=20n nfin=1
Nlgp0c lgd0 l0 lgp0_m vss nmos_lvt l=20n nfin=1
Nlgp0d lgp0_m lsign_b vss vss nmos_lvt l=20n nfin=1
Nlgi0a lgi0 l0 vdd vdd pmos_lvt l=20n nfin=1 $ stage switch on when bit set and sign 1
Nlgi0b lgi0 lsign vdd vdd pmos_lvt l=20n nfin=1
Nlgi0c lgi0 l0 lgi0_m vss nmos_lvt l=20n nfin=1
Nlgi0d lgi0_m lsign vss vss nmos_lvt l=20n nfin=1
Nlgn0a lgn0 lgi0 vdd vdd pmos_lvt l=20n nfin=1
Nlgn0b lgn0 lgi0 vss vss nmos_lvt l=20n nfin=1
Nlgp1a lgd1 l1 vdd vdd pmos_lvt l=20n nfin=1
Nlgp1b lgd1 lsign_b vdd vdd pmos_lvt l=20n nfin=1
Nlgp1c lgd1 l1 lgp1_m vss nmos_lvt l=20n nfin=1
Nlgp1d lgp1_m lsign_b vss vss nmos_lvt l=20n nfin=1
Nlgi1a lgi1 l1 vdd vdd pmos_lvt l=20n nfin=1
Nlgi1b lgi1 lsign vdd vdd pmos_lvt l=20n nfin=1
Nlgi1c lgi1 l1 lgi1_m vss nmos_lvt l=20n nfin=1
Nlgi1d lgi1_m lsign vss vss nmos_lvt l=20n nfin=1
Nlgn1a lgn1 lgi1 vdd vdd pmos_lvt l=20n nfin=1
Nlgn1b lgn1 lgi1 vss vss nmos_lvt l=20n nfin=1
Nlgp2a lgd2 l2 vdd vdd pmos_lvt l=20n nfin=1
Nlgp2b lgd2 lsign_b vdd vdd pmos_lvt l=20n nfin=1
Nlgp2c lgd2 l2 lgp2_m vss nmos_lvt l=20n nfin=1
Nlgp2d lgp2_m lsign_b vss vss nmos_lvt l=20n nfin=1
Nlgi2a lgi2 l2 vdd vdd pmos_lvt l=20n nfin=1
Nlgi2b lgi2 lsign vdd vdd pmos_lvt l=20n nfin=1
Nlgi2c lgi2 l2 lgi2_m vss nmos_lvt l=20n nfin=1
Nlgi2d lgi2_m lsign vss vss nmos_lvt l=20n nfin=1
Nlgn2a lgn2 lgi2 vdd vdd pmos_lvt l=20n nfin=1
Nlgn2b lgn2 lgi2 vss vss nmos_lvt l=20n nfin=1
Nlgp3a lgd3 l3 vdd vdd pmos_lvt l=20n nfin=1
Nlgp3b lgd3 lsign_b vdd vdd pmos_lvt l=20n nfin=1
Nlgp3c lgd3 l3 lgp3_m vss nmos_lvt l=20n nfin=1
Nlgp3d lgp3_m lsign_b vss vss nmos_lvt l=20n nfin=1
Nlgi3a lgi3 l3 vdd vdd pmos_lvt l=20n nfin=1
Nlgi3b lgi3 lsign vdd vdd pmos_lvt l=20n nfin=1
Nlgi3c lgi3 l3 lgi3_m vss nmos_lvt l=20n nfin=1
Nlgi3d lgi3_m lsign vss vss nmos_lvt l=20n nfin=1
Nlgn3a lgn3 lgi3 vdd vdd pmos_lvt l=20n nfin=1
Nlgn3b lgn3 lgi3 vss vss nmos_lvt l=20n nfin=1

* right sign decode
Nrsbp rsign_b rsign vdd vdd pmos_lvt l=20n nfin=4 $ turns the 13 fF header gate on in about 30 ps
Nrsbn rsign_b rsign vss vss nmos_lvt l=20n nfin=4

* right gate drive, nand of bit and sign
Nrgp0a rgd0 r0 vdd vdd pmos_lvt l=20n nfin=1 $ pad switch on when bit set and sign 0
Nrgp0b rgd0 rsign_b vdd vdd pmos_lvt l=20n nfin=1
Nrgp0c rgd0 r0 rgp0_m vss nmos_lvt l=20n nfin=1
Nrgp0d rgp0_m rsign_b vss vss nmos_lvt l=20n nfin=1
Nrgi0a rgi0 r0 vdd vdd pmos_lvt l=20n nfin=1 $ stage switch on when bit set and sign 1
Nrgi0b rgi0 rsign vdd vdd pmos_lvt l=20n nfin=1
Nrgi0c rgi0 r0 rgi0_m vss nmos_lvt l=20n nfin=1
Nrgi0d rgi0_m rsign vss vss nmos_lvt l=20n nfin=1
Nrgn0a rgn0 rgi0 vdd vdd pmos_lvt l=20n nfin=1
Nrgn0b rgn0 rgi0 vss vss nmos_lvt l=20n nfin=1
Nrgp1a rgd1 r1 vdd vdd pmos_lvt l=20n nfin=1
Nrgp1b rgd1 rsign_b vdd vdd pmos_lvt l=20n nfin=1
Nrgp1c rgd1 r1 rgp1_m vss nmos_lvt l=20n nfin=1
Nrgp1d rgp1_m rsign_b vss vss nmos_lvt l=20n nfin=1
Nrgi1a rgi1 r1 vdd vdd pmos_lvt l=20n nfin=1
Nrgi1b rgi1 rsign vdd vdd pmos_lvt l=20n nfin=1
Nrgi1c rgi1 r1 rgi1_m vss nmos_lvt l=20n nfin=1
Nrgi1d rgi1_m rsign vss vss nmos_lvt l=20n nfin=1
Nrgn1a rgn1 rgi1 vdd vdd pmos_lvt l=20n nfin=1
Nrgn1b rgn1 rgi1 vss vss nmos_lvt l=20n nfin=1
Nrgp2a rgd2 r2 vdd vdd pmos_lvt l=20n nfin=1
Nrgp2b rgd2 rsign_b vdd vdd pmos_lvt l=20n nfin=1
Nrgp2c rgd2 r2 rgp2_m vss nmos_lvt l=20n nfin=1
Nrgp2d rgp2_m rsign_b vss vss nmos_lvt l=20n nfin=1
Nrgi2a rgi2 r2 vdd vdd pmos_lvt l=20n nfin=1
Nrgi2b rgi2 rsign vdd vdd pmos_lvt l=20n nfin=1
Nrgi2c rgi2 r2 rgi2_m vss nmos_lvt l=20n nfin=1
Nrgi2d rgi2_m rsign vss vss nmos_lvt l=20n nfin=1
Nrgn2a rgn2 rgi2 vdd vdd pmos_lvt l=20n nfin=1
Nrgn2b rgn2 rgi2 vss vss nmos_lvt l=20n nfin=1
Nrgp3a rgd3 r3 vdd vdd pmos_lvt l=20n nfin=1
Nrgp3b rgd3 rsign_b vdd vdd pmos_lvt l=20n nfin=1
Nrgp3c rgd3 r3 rgp3_m vss nmos_lvt l=20n nfin=1
Nrgp3d rgp3_m rsign_b vss vss nmos_lvt l=20n nfin=1
Nrgi3a rgi3 r3 vdd vdd pmos_lvt l=20n nfin=1
Nrgi3b rgi3 rsign vdd vdd pmos_lvt l=20n nfin=1
Nrgi3c rgi3 r3 rgi3_m vss nmos_lvt l=20n nfin=1
Nrgi3d rgi3_m rsign vss vss nmos_lvt l=20n nfin=1
Nrgn3a rgn3 rgi3 vdd vdd pmos_lvt l=20n nfin=1
Nrgn3b rgn3 rgi3 vss vss nmos_lvt l=20n nfin=1

* wire loads
Cw_lgp0_m lgp0_m vss {0.15e-15*cap_scale*wire_scale}
Cw_lgi0_m lgi0_m vss {0.15e-15*cap_scale*wire_scale}
Cw_lgp1_m lgp1_m vss {0.15e-15*cap_scale*wire_scale}
Cw_lgi1_m lgi1_m vss {0.15e-15*cap_scale*wire_scale}
Cw_lgp2_m lgp2_m vss {0.15e-15*cap_scale*wire_scale}
Cw_lgi2_m lgi2_m vss {0.15e-15*cap_scale*wire_scale}
Cw_lgp3_m lgp3_m vss {0.15e-15*cap_scale*wire_scale}
Cw_lgi3_m lgi3_m vss {0.15e-15*cap_scale*wire_scale}
Cw_rgp0_m rgp0_m vss {0.15e-15*cap_scale*wire_scale}
Cw_rgi0_m rgi0_m vss {0.15e-15*cap_scale*wire_scale}
Cw_rgp1_m rgp1_m vss {0.15e-15*cap_scale*wire_scale}
Cw_rgi1_m rgi1_m vss {0.15e-15*cap_scale*wire_scale}
Cw_rgp2_m rgp2_m vss {0.15e-15*cap_scale*wire_scale}
Cw_rgi2_m rgi2_m vss {0.15e-15*cap_scale*wire_scale}
Cw_rgp3_m rgp3_m vss {0.15e-15*cap_scale*wire_scale}
Cw_rgi3_m rgi3_m vss {0.15e-15*cap_scale*wire_scale}
Cw_range_b range_b vss {0.15e-15*cap_scale*wire_scale}
.ends fext_canceller_codes

* linv and rinv come out as ports so that benches probe them in either subcircuit.
.subckt fext_canceller_core left right sum lsign lsign_b lgd0 lgd1 lgd2 lgd3 lgi0 lgi1 lgi2 lgi3 lgn0 lgn1 lgn2 lgn3
+ rsign rsign_b rgd0 rgd1 rgd2 rgd3 rgi0 rgi1 rgi2 rgi3 rgn0 rgn1 rgn2 rgn3 range_b linv rinv vdd vss

* keeper level for idle plates
* Every idle plate is held at 0.75*VDD, the middle of the POD swing, through its own
* 100 kohm, so it neither floats nor couples the pad into rx_in, and a unit that turns on
* steps by at most half the swing.
* The keepers of the units that are on carry the pad's swing into vkeep, so the divider is
* stiff (7.5 kohm for 12 uW) to hold the idle plates still.
Rkt vdd vkeep {10e3*res_scale}
Rkb vkeep vss {30e3*res_scale}
Ckeep vkeep vss {50e-15*cap_scale} $ holds vkeep against the plates' coupled swing

* left inverting stage, powered only when lsign is set
* Shunt feedback around an inverter whose trip point sits near 0.42 V, close to the pad's
* average, so R1 carries little DC and the output rests near 0.3 V.
Nlhp lvh lsign_b vdd vdd pmos_lvt l=20n nfin=192 $ header, about 40 ohm
Nlfn lvl lsign vss vss nmos_lvt l=20n nfin=192 $ footer, about 10 ohm
Rl1 left lx {600*res_scale} $ input resistor, 3% of load on the 20 ohm pad while the stage is on
Rl2 linv lx {900*res_scale} $ gain about 1 from the inverter's loaded gain of about 3
Nlan linv lx lvl vss nmos_lvt l=20n nfin=48 $ lvt with 3x slvt pmos puts the trip near 0.42 V
Nlap linv lx lvh vdd pmos_slvt l=20n nfin=144 $ 0.27 mW at tt drives the 29 fF bank, 16 to 20 ps behind an ideal capacitor

* left bank, switched on the pad side
* Switch fins scale with the unit so every bit lags by the same R*C: 1.0 to 2.7 ps behind an
* ideal capacitor at tt with range set, 1.7 to 2.7 ps at ss with range clear.
Nlsp0 lp0 lgp0 left vdd pmos_slvt l=20n nfin=12 $ 12 fins a unit; more would take the idle bank past 4 fF on rx_in
Rlg0 lgd0 lgp0 {75e3*res_scale} $ bootstrap: 60 ps with the 0.8 fF gate, which then follows the channel and spares the pad
Nlsp1 lp1 lgp1 left vdd pmos_slvt l=20n nfin=24
Rlg1 lgd1 lgp1 {37.5e3*res_scale}
Nlsp2 lp2 lgp2 left vdd pmos_slvt l=20n nfin=48
Rlg2 lgd2 lgp2 {18.75e3*res_scale}
Nlsp3 lp3 lgp3 left vdd pmos_slvt l=20n nfin=96
Rlg3 lgd3 lgp3 {9.375e3*res_scale}
Nlip0 lp0 lgi0 linv vdd pmos_slvt l=20n nfin=2 $ transmission gate for the stage's 0.15 to 0.5 V; small, to keep idle plates light
Nlin0 lp0 lgn0 linv vss nmos_slvt l=20n nfin=2
Nlip1 lp1 lgi1 linv vdd pmos_slvt l=20n nfin=4
Nlin1 lp1 lgn1 linv vss nmos_slvt l=20n nfin=4
Nlip2 lp2 lgi2 linv vdd pmos_slvt l=20n nfin=8
Nlin2 lp2 lgn2 linv vss nmos_slvt l=20n nfin=8
Nlip3 lp3 lgi3 linv vdd pmos_slvt l=20n nfin=16
Nlin3 lp3 lgn3 linv vss nmos_slvt l=20n nfin=16
Rlk0 lp0 vkeep {100e3*res_scale} $ keeper, far above the unit's 10 kohm at 8 GHz, so an idle unit stays a series capacitor
Rlk1 lp1 vkeep {100e3*res_scale}
Rlk2 lp2 vkeep {100e3*res_scale}
Rlk3 lp3 vkeep {100e3*res_scale}
Cl0 lp0 sum {1.9e-15*cap_scale} $ unit, full scale 1.9*tau_n at tt with range clear
Cl1 lp1 sum {3.8e-15*cap_scale}
Cl2 lp2 sum {7.6e-15*cap_scale}
Cl3 lp3 sum {15.2e-15*cap_scale}

* left range units
* With range set, a quarter unit joins each plate through a switch of its own. The unit's pad
* switch then carries a quarter more current, so the bit lags more (up to 3.8 ps at ss with
* res_scale 0.85 and cap_scale 0.90). With range clear the extra plate floats on its keeper.
* The range switch passes the stage's low levels poorly, so the opposite sign gains only a few
* percent from range.
Nlxr0 lxp0 lxg0 lp0 vdd pmos_slvt l=20n nfin=2 $ a sixth of the unit's fins, few to keep the idle plates light
Rlxg0 range_b lxg0 {450e3*res_scale} $ bootstrap: 60 ps with the gate, as on the pad switches
Rlxk0 lxp0 vkeep {100e3*res_scale}
Clx0 lxp0 sum {0.475e-15*cap_scale} $ a quarter unit
Nlxr1 lxp1 lxg1 lp1 vdd pmos_slvt l=20n nfin=4
Rlxg1 range_b lxg1 {225e3*res_scale}
Rlxk1 lxp1 vkeep {100e3*res_scale}
Clx1 lxp1 sum {0.95e-15*cap_scale}
Nlxr2 lxp2 lxg2 lp2 vdd pmos_slvt l=20n nfin=8
Rlxg2 range_b lxg2 {112.5e3*res_scale}
Rlxk2 lxp2 vkeep {100e3*res_scale}
Clx2 lxp2 sum {1.9e-15*cap_scale}
Nlxr3 lxp3 lxg3 lp3 vdd pmos_slvt l=20n nfin=16
Rlxg3 range_b lxg3 {56.25e3*res_scale}
Rlxk3 lxp3 vkeep {100e3*res_scale}
Clx3 lxp3 sum {3.8e-15*cap_scale}

* right inverting stage, powered only when rsign is set
Nrhp rvh rsign_b vdd vdd pmos_lvt l=20n nfin=192 $ header, about 40 ohm
Nrfn rvl rsign vss vss nmos_lvt l=20n nfin=192 $ footer, about 10 ohm
Rr1 right rx {600*res_scale} $ input resistor, 3% of load on the 20 ohm pad while the stage is on
Rr2 rinv rx {900*res_scale} $ gain about 1 from the inverter's loaded gain of about 3
Nran rinv rx rvl vss nmos_lvt l=20n nfin=48 $ lvt with 3x slvt pmos puts the trip near 0.42 V
Nrap rinv rx rvh vdd pmos_slvt l=20n nfin=144 $ 0.27 mW at tt drives the 29 fF bank, 16 to 20 ps behind an ideal capacitor

* right bank, switched on the pad side, as the left
Nrsp0 rp0 rgp0 right vdd pmos_slvt l=20n nfin=12 $ 12 fins a unit; more would take the idle bank past 4 fF on rx_in
Rrg0 rgd0 rgp0 {75e3*res_scale} $ bootstrap: 60 ps with the 0.8 fF gate, which then follows the channel and spares the pad
Nrsp1 rp1 rgp1 right vdd pmos_slvt l=20n nfin=24
Rrg1 rgd1 rgp1 {37.5e3*res_scale}
Nrsp2 rp2 rgp2 right vdd pmos_slvt l=20n nfin=48
Rrg2 rgd2 rgp2 {18.75e3*res_scale}
Nrsp3 rp3 rgp3 right vdd pmos_slvt l=20n nfin=96
Rrg3 rgd3 rgp3 {9.375e3*res_scale}
Nrip0 rp0 rgi0 rinv vdd pmos_slvt l=20n nfin=2 $ transmission gate for the stage's 0.15 to 0.5 V; small, to keep idle plates light
Nrin0 rp0 rgn0 rinv vss nmos_slvt l=20n nfin=2
Nrip1 rp1 rgi1 rinv vdd pmos_slvt l=20n nfin=4
Nrin1 rp1 rgn1 rinv vss nmos_slvt l=20n nfin=4
Nrip2 rp2 rgi2 rinv vdd pmos_slvt l=20n nfin=8
Nrin2 rp2 rgn2 rinv vss nmos_slvt l=20n nfin=8
Nrip3 rp3 rgi3 rinv vdd pmos_slvt l=20n nfin=16
Nrin3 rp3 rgn3 rinv vss nmos_slvt l=20n nfin=16
Rrk0 rp0 vkeep {100e3*res_scale} $ keeper, far above the unit's 10 kohm at 8 GHz, so an idle unit stays a series capacitor
Rrk1 rp1 vkeep {100e3*res_scale}
Rrk2 rp2 vkeep {100e3*res_scale}
Rrk3 rp3 vkeep {100e3*res_scale}
Cr0 rp0 sum {1.9e-15*cap_scale} $ unit, full scale 1.9*tau_n at tt with range clear
Cr1 rp1 sum {3.8e-15*cap_scale}
Cr2 rp2 sum {7.6e-15*cap_scale}
Cr3 rp3 sum {15.2e-15*cap_scale}

* right range units, as the left
Nrxr0 rxp0 rxg0 rp0 vdd pmos_slvt l=20n nfin=2
Rrxg0 range_b rxg0 {450e3*res_scale}
Rrxk0 rxp0 vkeep {100e3*res_scale}
Crx0 rxp0 sum {0.475e-15*cap_scale} $ a quarter unit
Nrxr1 rxp1 rxg1 rp1 vdd pmos_slvt l=20n nfin=4
Rrxg1 range_b rxg1 {225e3*res_scale}
Rrxk1 rxp1 vkeep {100e3*res_scale}
Crx1 rxp1 sum {0.95e-15*cap_scale}
Nrxr2 rxp2 rxg2 rp2 vdd pmos_slvt l=20n nfin=8
Rrxg2 range_b rxg2 {112.5e3*res_scale}
Rrxk2 rxp2 vkeep {100e3*res_scale}
Crx2 rxp2 sum {1.9e-15*cap_scale}
Nrxr3 rxp3 rxg3 rp3 vdd pmos_slvt l=20n nfin=16
Rrxg3 range_b rxg3 {56.25e3*res_scale}
Rrxk3 rxp3 vkeep {100e3*res_scale}
Crx3 rxp3 sum {3.8e-15*cap_scale}

* wire loads
Cw_left left vss {1e-15*cap_scale*wire_scale}
Cw_right right vss {1e-15*cap_scale*wire_scale}
Cw_sum sum vss {0.15e-15*cap_scale*wire_scale}
Cw_vkeep vkeep vss {0.15e-15*cap_scale*wire_scale}
Cw_lsign_b lsign_b vss {0.15e-15*cap_scale*wire_scale}
Cw_lvh lvh vss {0.15e-15*cap_scale*wire_scale}
Cw_lvl lvl vss {0.15e-15*cap_scale*wire_scale}
Cw_lx lx vss {0.15e-15*cap_scale*wire_scale}
Cw_linv linv vss {0.15e-15*cap_scale*wire_scale}
Cw_lgd0 lgd0 vss {0.15e-15*cap_scale*wire_scale}
Cw_lgp0 lgp0 vss {0.15e-15*cap_scale*wire_scale}
Cw_lgi0 lgi0 vss {0.15e-15*cap_scale*wire_scale}
Cw_lgn0 lgn0 vss {0.15e-15*cap_scale*wire_scale}
Cw_lgd1 lgd1 vss {0.15e-15*cap_scale*wire_scale}
Cw_lgp1 lgp1 vss {0.15e-15*cap_scale*wire_scale}
Cw_lgi1 lgi1 vss {0.15e-15*cap_scale*wire_scale}
Cw_lgn1 lgn1 vss {0.15e-15*cap_scale*wire_scale}
Cw_lgd2 lgd2 vss {0.15e-15*cap_scale*wire_scale}
Cw_lgp2 lgp2 vss {0.15e-15*cap_scale*wire_scale}
Cw_lgi2 lgi2 vss {0.15e-15*cap_scale*wire_scale}
Cw_lgn2 lgn2 vss {0.15e-15*cap_scale*wire_scale}
Cw_lgd3 lgd3 vss {0.15e-15*cap_scale*wire_scale}
Cw_lgp3 lgp3 vss {0.15e-15*cap_scale*wire_scale}
Cw_lgi3 lgi3 vss {0.15e-15*cap_scale*wire_scale}
Cw_lgn3 lgn3 vss {0.15e-15*cap_scale*wire_scale}
Cw_lp0 lp0 vss {0.15e-15*cap_scale*wire_scale}
Cw_lp1 lp1 vss {0.15e-15*cap_scale*wire_scale}
Cw_lp2 lp2 vss {0.15e-15*cap_scale*wire_scale}
Cw_lp3 lp3 vss {0.15e-15*cap_scale*wire_scale}
Cw_rsign_b rsign_b vss {0.15e-15*cap_scale*wire_scale}
Cw_rvh rvh vss {0.15e-15*cap_scale*wire_scale}
Cw_rvl rvl vss {0.15e-15*cap_scale*wire_scale}
Cw_rx rx vss {0.15e-15*cap_scale*wire_scale}
Cw_rinv rinv vss {0.15e-15*cap_scale*wire_scale}
Cw_rgd0 rgd0 vss {0.15e-15*cap_scale*wire_scale}
Cw_rgp0 rgp0 vss {0.15e-15*cap_scale*wire_scale}
Cw_rgi0 rgi0 vss {0.15e-15*cap_scale*wire_scale}
Cw_rgn0 rgn0 vss {0.15e-15*cap_scale*wire_scale}
Cw_rgd1 rgd1 vss {0.15e-15*cap_scale*wire_scale}
Cw_rgp1 rgp1 vss {0.15e-15*cap_scale*wire_scale}
Cw_rgi1 rgi1 vss {0.15e-15*cap_scale*wire_scale}
Cw_rgn1 rgn1 vss {0.15e-15*cap_scale*wire_scale}
Cw_rgd2 rgd2 vss {0.15e-15*cap_scale*wire_scale}
Cw_rgp2 rgp2 vss {0.15e-15*cap_scale*wire_scale}
Cw_rgi2 rgi2 vss {0.15e-15*cap_scale*wire_scale}
Cw_rgn2 rgn2 vss {0.15e-15*cap_scale*wire_scale}
Cw_rgd3 rgd3 vss {0.15e-15*cap_scale*wire_scale}
Cw_rgp3 rgp3 vss {0.15e-15*cap_scale*wire_scale}
Cw_rgi3 rgi3 vss {0.15e-15*cap_scale*wire_scale}
Cw_rgn3 rgn3 vss {0.15e-15*cap_scale*wire_scale}
Cw_rp0 rp0 vss {0.15e-15*cap_scale*wire_scale}
Cw_rp1 rp1 vss {0.15e-15*cap_scale*wire_scale}
Cw_rp2 rp2 vss {0.15e-15*cap_scale*wire_scale}
Cw_rp3 rp3 vss {0.15e-15*cap_scale*wire_scale}
Cw_lxp0 lxp0 vss {0.15e-15*cap_scale*wire_scale}
Cw_lxg0 lxg0 vss {0.15e-15*cap_scale*wire_scale}
Cw_lxp1 lxp1 vss {0.15e-15*cap_scale*wire_scale}
Cw_lxg1 lxg1 vss {0.15e-15*cap_scale*wire_scale}
Cw_lxp2 lxp2 vss {0.15e-15*cap_scale*wire_scale}
Cw_lxg2 lxg2 vss {0.15e-15*cap_scale*wire_scale}
Cw_lxp3 lxp3 vss {0.15e-15*cap_scale*wire_scale}
Cw_lxg3 lxg3 vss {0.15e-15*cap_scale*wire_scale}
Cw_rxp0 rxp0 vss {0.15e-15*cap_scale*wire_scale}
Cw_rxg0 rxg0 vss {0.15e-15*cap_scale*wire_scale}
Cw_rxp1 rxp1 vss {0.15e-15*cap_scale*wire_scale}
Cw_rxg1 rxg1 vss {0.15e-15*cap_scale*wire_scale}
Cw_rxp2 rxp2 vss {0.15e-15*cap_scale*wire_scale}
Cw_rxg2 rxg2 vss {0.15e-15*cap_scale*wire_scale}
Cw_rxp3 rxp3 vss {0.15e-15*cap_scale*wire_scale}
Cw_rxg3 rxg3 vss {0.15e-15*cap_scale*wire_scale}
Cw_range_b_core range_b vss {0.15e-15*cap_scale*wire_scale}
.ends fext_canceller_core
