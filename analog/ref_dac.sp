* Reference R-2R DAC

.subckt ref_dac n0 n1 n2 n3 n4 n5 out vdd vss
Xcodes n0 n1 n2 n3 n4 n5 nb0 nb1 nb2 nb3 nb4 nb5 vdd vss ref_dac_codes
Xladder nb0 nb1 nb2 nb3 nb4 nb5 out vdd vss ref_dac_core
.ends ref_dac

.subckt ref_dac_codes n0 n1 n2 n3 n4 n5 nb0 nb1 nb2 nb3 nb4 nb5 vdd vss

* code buffers
Nbn0 nb0 n0 vss vss nmos_lvt l=20n nfin=1 $ static code, light load on the logic
Nbp0 nb0 n0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, light load on the logic
Nbn1 nb1 n1 vss vss nmos_lvt l=20n nfin=1 $ static code, light load on the logic
Nbp1 nb1 n1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, light load on the logic
Nbn2 nb2 n2 vss vss nmos_lvt l=20n nfin=1 $ static code, light load on the logic
Nbp2 nb2 n2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, light load on the logic
Nbn3 nb3 n3 vss vss nmos_lvt l=20n nfin=1 $ static code, light load on the logic
Nbp3 nb3 n3 vdd vdd pmos_lvt l=20n nfin=1 $ static code, light load on the logic
Nbn4 nb4 n4 vss vss nmos_lvt l=20n nfin=1 $ static code, light load on the logic
Nbp4 nb4 n4 vdd vdd pmos_lvt l=20n nfin=1 $ static code, light load on the logic
Nbn5 nb5 n5 vss vss nmos_lvt l=20n nfin=1 $ static code, light load on the logic
Nbp5 nb5 n5 vdd vdd pmos_lvt l=20n nfin=1 $ static code, light load on the logic

.ends ref_dac_codes

.subckt ref_dac_core nb0 nb1 nb2 nb3 nb4 nb5 out vdd vss

* leg switches
* The switch is in series with each 6 kohm leg, and its resistance grows faster than res_scale
* towards ss (NMOS 1.37 and PMOS 1.50 times tt, against 1.15). The mismatch lowers code 0 by
* about 32 LSB times the switch's share of the leg, so the switches are 41 ohm (0.7%).
Nsn0 s0 nb0 vss vss nmos_lvt l=20n nfin=128 $ 41 ohm, 0.05 LSB error at ss
Nsp0 s0 nb0 vdd vdd pmos_lvt l=20n nfin=174 $ 41 ohm, same leg at either level
Nsn1 s1 nb1 vss vss nmos_lvt l=20n nfin=128 $ 41 ohm, 0.05 LSB error at ss
Nsp1 s1 nb1 vdd vdd pmos_lvt l=20n nfin=174 $ 41 ohm, same leg at either level
Nsn2 s2 nb2 vss vss nmos_lvt l=20n nfin=128 $ 41 ohm, 0.05 LSB error at ss
Nsp2 s2 nb2 vdd vdd pmos_lvt l=20n nfin=174 $ 41 ohm, same leg at either level
Nsn3 s3 nb3 vss vss nmos_lvt l=20n nfin=128 $ 41 ohm, 0.05 LSB error at ss
Nsp3 s3 nb3 vdd vdd pmos_lvt l=20n nfin=174 $ 41 ohm, same leg at either level
Nsn4 s4 nb4 vss vss nmos_lvt l=20n nfin=128 $ 41 ohm, 0.05 LSB error at ss
Nsp4 s4 nb4 vdd vdd pmos_lvt l=20n nfin=174 $ 41 ohm, same leg at either level
Nsn5 s5 nb5 vss vss nmos_lvt l=20n nfin=128 $ 41 ohm, 0.05 LSB error at ss
Nsp5 s5 nb5 vdd vdd pmos_lvt l=20n nfin=174 $ 41 ohm, same leg at either level

* fixed legs
Nsm sm vss vdd vdd pmos_lvt l=20n nfin=174 $ always on, spreads as a bit leg's PMOS
Nst st vdd vss vss nmos_lvt l=20n nfin=128 $ always on, spreads as a bit leg's NMOS

* ladder
* R is 3 kohm, the output resistance into Cout. At ss, 3.45 kohm and 330 fF settle a
* full-scale step to half an LSB in 5.9 ns. A larger R would cut the switch error and the
* 58 to 208 uA that the ladder draws, but leave less of the 8 ns.
Rt a0 st {5959*res_scale} $ termination, 2R less the switch at tt
R0 a0 s0 {5959*res_scale} $ 2R less the switch at tt
Ra0 a0 a1 {3000*res_scale}
R1 a1 s1 {5959*res_scale} $ 2R less the switch at tt
Ra1 a1 a2 {3000*res_scale}
R2 a2 s2 {5959*res_scale} $ 2R less the switch at tt
Ra2 a2 a3 {3000*res_scale}
R3 a3 s3 {5959*res_scale} $ 2R less the switch at tt
Ra3 a3 a4 {3000*res_scale}
R4 a4 s4 {5959*res_scale} $ 2R less the switch at tt
Ra4 a4 a5 {3000*res_scale}
R5 a5 s5 {5959*res_scale} $ 2R less the switch at tt
Ra5 a5 out {3000*res_scale}
Rm out sm {5959*res_scale} $ MSB leg held at vdd, adds 64 codes

* output decoupling against slicer kickback
Cout out vss {300e-15*cap_scale} $ kick ripple of two slicers under 0.2 LSB

* wire loads
Cw_out out vss {1e-15*cap_scale*wire_scale}
Cw_nb0 nb0 vss {0.15e-15*cap_scale*wire_scale}
Cw_nb1 nb1 vss {0.15e-15*cap_scale*wire_scale}
Cw_nb2 nb2 vss {0.15e-15*cap_scale*wire_scale}
Cw_nb3 nb3 vss {0.15e-15*cap_scale*wire_scale}
Cw_nb4 nb4 vss {0.15e-15*cap_scale*wire_scale}
Cw_nb5 nb5 vss {0.15e-15*cap_scale*wire_scale}
Cw_s0 s0 vss {0.15e-15*cap_scale*wire_scale}
Cw_s1 s1 vss {0.15e-15*cap_scale*wire_scale}
Cw_s2 s2 vss {0.15e-15*cap_scale*wire_scale}
Cw_s3 s3 vss {0.15e-15*cap_scale*wire_scale}
Cw_s4 s4 vss {0.15e-15*cap_scale*wire_scale}
Cw_s5 s5 vss {0.15e-15*cap_scale*wire_scale}
Cw_sm sm vss {0.15e-15*cap_scale*wire_scale}
Cw_st st vss {0.15e-15*cap_scale*wire_scale}
Cw_a0 a0 vss {0.15e-15*cap_scale*wire_scale}
Cw_a1 a1 vss {0.15e-15*cap_scale*wire_scale}
Cw_a2 a2 vss {0.15e-15*cap_scale*wire_scale}
Cw_a3 a3 vss {0.15e-15*cap_scale*wire_scale}
Cw_a4 a4 vss {0.15e-15*cap_scale*wire_scale}
Cw_a5 a5 vss {0.15e-15*cap_scale*wire_scale}

.ends ref_dac_core
