* Clock divider

.subckt clock_divider ck ckb reset ck4 ck4b ck2 ck2b vdd vss

* sample reset while ck is low
* Reset is retimed on a rising edge of ck, so it moves only while the master latches are shut.
Nrm_p1 rm_ps reset vdd vdd pmos_lvt l=20n nfin=1 $ reset input, minimum
Nrm_pc rm ck rm_ps vdd pmos_lvt l=20n nfin=1 $ clock device at the output node
Nrm_nc rm ckb rm_ns vss nmos_lvt l=20n nfin=1 $ clock device at the output node
Nrm_n1 rm_ns reset vss vss nmos_lvt l=20n nfin=1 $ reset input, minimum
Nrm_kp1 rm_kp rmi vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nrm_kpc rm ckb rm_kp vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nrm_knc rm ck rm_kn vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nrm_kn1 rm_kn rmi vss vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nrm_fp rmi rm vdd vdd pmos_lvt l=20n nfin=1 $ keeper feedback
Nrm_fn rmi rm vss vss nmos_lvt l=20n nfin=1 $ keeper feedback

* pass the sampled reset while ck is high
Nrs_p1 rs_ps rm vdd vdd pmos_lvt l=20n nfin=2 $ drives the complement pair
Nrs_pc rr ckb rs_ps vdd pmos_lvt l=20n nfin=2 $ clock device at the output node
Nrs_nc rr ck rs_ns vss nmos_lvt l=20n nfin=2 $ clock device at the output node
Nrs_n1 rs_ns rm vss vss nmos_lvt l=20n nfin=2 $ drives the complement pair
Nrs_kp1 rs_kp rmf vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nrs_kpc rr ck rs_kp vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nrs_knc rr ckb rs_kn vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nrs_kn1 rs_kn rmf vss vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nrs_fp rmf rr vdd vdd pmos_lvt l=20n nfin=1 $ keeper feedback
Nrs_fn rmf rr vss vss nmos_lvt l=20n nfin=1 $ keeper feedback

* drive reset and its complement from the retimed node
* A pass gate that is always on matches the inverter's delay, so both polarities reach the
* master gates together.
Nrt_n resetm vdd rr vss nmos_lvt l=20n nfin=2 $ always on, matches the inverter beside it
Nrt_p resetm vss rr vdd pmos_lvt l=20n nfin=2 $ always on, matches the inverter beside it
Nri_p resetb rr vdd vdd pmos_lvt l=20n nfin=2 $ drives four gates
Nri_n resetb rr vss vss nmos_lvt l=20n nfin=2 $ drives four gates

* capture the next divide-by-2 state while ck is low
* Reset enters the master gates in both polarities, so it acts only at a rising edge of ck.
Nma_np1 ma_nx q4b vdd vdd pmos_lvt l=20n nfin=2 $ parallel pair, matches the stack below
Nma_np2 ma_nx resetb vdd vdd pmos_lvt l=20n nfin=2 $ parallel pair
Nma_npc ma_n ck ma_nx vdd pmos_lvt l=20n nfin=2 $ clock device at the output node
Nma_nnc ma_n ckb ma_ns1 vss nmos_lvt l=20n nfin=3 $ three-high stack, 11 GHz at ss
Nma_nn1 ma_ns1 q4b ma_ns2 vss nmos_lvt l=20n nfin=3 $ three-high stack
Nma_nn2 ma_ns2 resetb vss vss nmos_lvt l=20n nfin=3 $ three-high stack
Nma_pp1 ma_ps1 q4 vdd vdd pmos_lvt l=20n nfin=3 $ three-high stack, 11 GHz at ss
Nma_pp2 ma_ps2 resetm ma_ps1 vdd pmos_lvt l=20n nfin=3 $ three-high stack
Nma_ppc ma_p ck ma_ps2 vdd pmos_lvt l=20n nfin=3 $ clock device at the output node
Nma_pnc ma_p ckb ma_px vss nmos_lvt l=20n nfin=2 $ clock device at the output node
Nma_pn1 ma_px q4 vss vss nmos_lvt l=20n nfin=2 $ parallel pair
Nma_pn2 ma_px resetm vss vss nmos_lvt l=20n nfin=2 $ parallel pair
Nma_kpp ma_pk1 ma_n vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nma_kpc ma_p ckb ma_pk1 vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nma_kpnc ma_p ck ma_pk2 vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nma_kpn ma_pk2 ma_n vss vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nma_knp ma_nk1 ma_p vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nma_knc ma_n ckb ma_nk1 vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nma_knnc ma_n ck ma_nk2 vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nma_knn ma_nk2 ma_p vss vss nmos_lvt l=20n nfin=1 $ keeper, weak

* pass the divide-by-2 state while ck is high
Nsa_pp sa_ps ma_n vdd vdd pmos_lvt l=20n nfin=3 $ drives loop, AOI and buffer
Nsa_ppc q4 ckb sa_ps vdd pmos_lvt l=20n nfin=3 $ clock device at the output node
Nsa_pnc q4 ck sa_pn vss nmos_lvt l=20n nfin=3 $ clock device at the output node
Nsa_pn sa_pn ma_n vss vss nmos_lvt l=20n nfin=3 $ drives loop, AOI and buffer
Nsa_np sa_ns ma_p vdd vdd pmos_lvt l=20n nfin=3 $ drives loop, AOI and buffer
Nsa_npc q4b ckb sa_ns vdd pmos_lvt l=20n nfin=3 $ clock device at the output node
Nsa_nnc q4b ck sa_nn vss nmos_lvt l=20n nfin=3 $ clock device at the output node
Nsa_nn sa_nn ma_p vss vss nmos_lvt l=20n nfin=3 $ drives loop, AOI and buffer
Nsa_kpp sa_pk1 q4b vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nsa_kpc q4 ck sa_pk1 vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nsa_kpnc q4 ckb sa_pk2 vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nsa_kpn sa_pk2 q4b vss vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nsa_knp sa_nk1 q4 vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nsa_knc q4b ck sa_nk1 vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nsa_knnc q4b ckb sa_nk2 vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nsa_knn sa_nk2 q4 vss vss nmos_lvt l=20n nfin=1 $ keeper, weak

* decide the divide-by-4 toggle
* Q2 toggles when Q4 is low, so ck2 moves on the rising edge of ck4.
Nxn_p1 xn_s1 q2 vdd vdd pmos_lvt l=20n nfin=2 $ AOI22 pull-up
Nxn_p2 xn_s1 q4b vdd vdd pmos_lvt l=20n nfin=2 $ AOI22 pull-up
Nxn_p3 xnor q2b xn_s1 vdd pmos_lvt l=20n nfin=2 $ AOI22 pull-up
Nxn_p4 xnor q4 xn_s1 vdd pmos_lvt l=20n nfin=2 $ AOI22 pull-up
Nxn_n1 xnor q2 xn_s2 vss nmos_lvt l=20n nfin=2 $ AOI22 pull-down
Nxn_n2 xn_s2 q4b vss vss nmos_lvt l=20n nfin=2 $ AOI22 pull-down
Nxn_n3 xnor q2b xn_s3 vss nmos_lvt l=20n nfin=2 $ AOI22 pull-down
Nxn_n4 xn_s3 q4 vss vss nmos_lvt l=20n nfin=2 $ AOI22 pull-down
Nxr_p1 xr_s1 q2 vdd vdd pmos_lvt l=20n nfin=2 $ AOI22 pull-up
Nxr_p2 xr_s1 q4 vdd vdd pmos_lvt l=20n nfin=2 $ AOI22 pull-up
Nxr_p3 xor q2b xr_s1 vdd pmos_lvt l=20n nfin=2 $ AOI22 pull-up
Nxr_p4 xor q4b xr_s1 vdd pmos_lvt l=20n nfin=2 $ AOI22 pull-up
Nxr_n1 xor q2 xr_s2 vss nmos_lvt l=20n nfin=2 $ AOI22 pull-down
Nxr_n2 xr_s2 q4 vss vss nmos_lvt l=20n nfin=2 $ AOI22 pull-down
Nxr_n3 xor q2b xr_s3 vss nmos_lvt l=20n nfin=2 $ AOI22 pull-down
Nxr_n4 xr_s3 q4b vss vss nmos_lvt l=20n nfin=2 $ AOI22 pull-down

* capture the next divide-by-4 state while ck is low
Nmb_np1 mb_nx xnor vdd vdd pmos_lvt l=20n nfin=2 $ parallel pair, matches the stack below
Nmb_np2 mb_nx resetb vdd vdd pmos_lvt l=20n nfin=2 $ parallel pair
Nmb_npc mb_n ck mb_nx vdd pmos_lvt l=20n nfin=2 $ clock device at the output node
Nmb_nnc mb_n ckb mb_ns1 vss nmos_lvt l=20n nfin=3 $ three-high stack, 11 GHz at ss
Nmb_nn1 mb_ns1 xnor mb_ns2 vss nmos_lvt l=20n nfin=3 $ three-high stack
Nmb_nn2 mb_ns2 resetb vss vss nmos_lvt l=20n nfin=3 $ three-high stack
Nmb_pp1 mb_ps1 xor vdd vdd pmos_lvt l=20n nfin=3 $ three-high stack, 11 GHz at ss
Nmb_pp2 mb_ps2 resetm mb_ps1 vdd pmos_lvt l=20n nfin=3 $ three-high stack
Nmb_ppc mb_p ck mb_ps2 vdd pmos_lvt l=20n nfin=3 $ clock device at the output node
Nmb_pnc mb_p ckb mb_px vss nmos_lvt l=20n nfin=2 $ clock device at the output node
Nmb_pn1 mb_px xor vss vss nmos_lvt l=20n nfin=2 $ parallel pair
Nmb_pn2 mb_px resetm vss vss nmos_lvt l=20n nfin=2 $ parallel pair
Nmb_kpp mb_pk1 mb_n vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nmb_kpc mb_p ckb mb_pk1 vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nmb_kpnc mb_p ck mb_pk2 vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nmb_kpn mb_pk2 mb_n vss vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nmb_knp mb_nk1 mb_p vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nmb_knc mb_n ckb mb_nk1 vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nmb_knnc mb_n ck mb_nk2 vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nmb_knn mb_nk2 mb_p vss vss nmos_lvt l=20n nfin=1 $ keeper, weak

* pass the divide-by-4 state while ck is high
Nsb_pp sb_ps mb_n vdd vdd pmos_lvt l=20n nfin=3 $ drives AOI and buffer
Nsb_ppc q2 ckb sb_ps vdd pmos_lvt l=20n nfin=3 $ clock device at the output node
Nsb_pnc q2 ck sb_pn vss nmos_lvt l=20n nfin=3 $ clock device at the output node
Nsb_pn sb_pn mb_n vss vss nmos_lvt l=20n nfin=3 $ drives AOI and buffer
Nsb_np sb_ns mb_p vdd vdd pmos_lvt l=20n nfin=3 $ drives AOI and buffer
Nsb_npc q2b ckb sb_ns vdd pmos_lvt l=20n nfin=3 $ clock device at the output node
Nsb_nnc q2b ck sb_nn vss nmos_lvt l=20n nfin=3 $ clock device at the output node
Nsb_nn sb_nn mb_p vss vss nmos_lvt l=20n nfin=3 $ drives AOI and buffer
Nsb_kpp sb_pk1 q2b vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nsb_kpc q2 ck sb_pk1 vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nsb_kpnc q2 ckb sb_pk2 vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nsb_kpn sb_pk2 q2b vss vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nsb_knp sb_nk1 q2 vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nsb_knc q2b ck sb_nk1 vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nsb_knnc q2b ckb sb_nk2 vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nsb_knn sb_nk2 q2 vss vss nmos_lvt l=20n nfin=1 $ keeper, weak

* buffer both phases at equal depth
Nb4_p1 b4 q4 vdd vdd pmos_lvt l=20n nfin=2 $ light load on the latch node
Nb4_n1 b4 q4 vss vss nmos_lvt l=20n nfin=2 $ light load on the latch node
Nb4_p2 ck4 b4 vdd vdd pmos_lvt l=20n nfin=6 $ fanout about 3 into the 4 GHz clock load
Nb4_n2 ck4 b4 vss vss nmos_lvt l=20n nfin=5 $ fanout about 3 into the 4 GHz clock load
Nb4b_p1 b4b q4b vdd vdd pmos_lvt l=20n nfin=2 $ light load on the latch node
Nb4b_n1 b4b q4b vss vss nmos_lvt l=20n nfin=2 $ light load on the latch node
Nb4b_p2 ck4b b4b vdd vdd pmos_lvt l=20n nfin=6 $ fanout about 3 into the 4 GHz clock load
Nb4b_n2 ck4b b4b vss vss nmos_lvt l=20n nfin=5 $ fanout about 3 into the 4 GHz clock load
Nb2_p1 b2 q2 vdd vdd pmos_lvt l=20n nfin=2 $ light load on the latch node
Nb2_n1 b2 q2 vss vss nmos_lvt l=20n nfin=2 $ light load on the latch node
Nb2_p2 ck2 b2 vdd vdd pmos_lvt l=20n nfin=6 $ fanout about 3 into the 2 GHz clock load
Nb2_n2 ck2 b2 vss vss nmos_lvt l=20n nfin=5 $ fanout about 3 into the 2 GHz clock load
Nb2b_p1 b2b q2b vdd vdd pmos_lvt l=20n nfin=2 $ light load on the latch node
Nb2b_n1 b2b q2b vss vss nmos_lvt l=20n nfin=2 $ light load on the latch node
Nb2b_p2 ck2b b2b vdd vdd pmos_lvt l=20n nfin=6 $ fanout about 3 into the 2 GHz clock load
Nb2b_n2 ck2b b2b vss vss nmos_lvt l=20n nfin=5 $ fanout about 3 into the 2 GHz clock load

* load the wires
Cw_rm rm vss {0.15e-15*cap_scale*wire_scale}
Cw_rmi rmi vss {0.15e-15*cap_scale*wire_scale}
Cw_rr rr vss {0.15e-15*cap_scale*wire_scale}
Cw_rmf rmf vss {0.15e-15*cap_scale*wire_scale}
Cw_resetm resetm vss {0.15e-15*cap_scale*wire_scale}
Cw_resetb resetb vss {0.15e-15*cap_scale*wire_scale}
Cw_ma_p ma_p vss {0.15e-15*cap_scale*wire_scale}
Cw_ma_n ma_n vss {0.15e-15*cap_scale*wire_scale}
Cw_mb_p mb_p vss {0.15e-15*cap_scale*wire_scale}
Cw_mb_n mb_n vss {0.15e-15*cap_scale*wire_scale}
Cw_q4 q4 vss {0.15e-15*cap_scale*wire_scale}
Cw_q4b q4b vss {0.15e-15*cap_scale*wire_scale}
Cw_q2 q2 vss {0.15e-15*cap_scale*wire_scale}
Cw_q2b q2b vss {0.15e-15*cap_scale*wire_scale}
Cw_xnor xnor vss {0.15e-15*cap_scale*wire_scale}
Cw_xor xor vss {0.15e-15*cap_scale*wire_scale}
Cw_b4 b4 vss {0.15e-15*cap_scale*wire_scale}
Cw_b4b b4b vss {0.15e-15*cap_scale*wire_scale}
Cw_b2 b2 vss {0.15e-15*cap_scale*wire_scale}
Cw_b2b b2b vss {0.15e-15*cap_scale*wire_scale}
Cw_ck4 ck4 vss {1e-15*cap_scale*wire_scale}
Cw_ck4b ck4b vss {1e-15*cap_scale*wire_scale}
Cw_ck2 ck2 vss {1e-15*cap_scale*wire_scale}
Cw_ck2b ck2b vss {1e-15*cap_scale*wire_scale}

.ends clock_divider
