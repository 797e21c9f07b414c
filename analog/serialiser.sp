* Serialiser

* 2:1 cell of the 2 GHz and 4 GHz stages
* Both inputs are captured on the rising edge of c. The output shows a while c is high and b
* while c is low, so a goes first.
.subckt serialiser_mux2 a b c cb y vdd vss

* latch a, transparent while c is low
Nla_ip la_s1 a vdd vdd pmos_lvt l=20n nfin=2 $ 4 GHz at most, two-high stack
Nla_ipc la_x c la_s1 vdd pmos_lvt l=20n nfin=2 $ two-high stack
Nla_inc la_x cb la_s2 vss nmos_lvt l=20n nfin=2 $ two-high stack
Nla_in la_s2 a vss vss nmos_lvt l=20n nfin=2 $ two-high stack
Nla_op la_y la_x vdd vdd pmos_lvt l=20n nfin=2 $ drives one mux input
Nla_on la_y la_x vss vss nmos_lvt l=20n nfin=2 $ drives one mux input
Nla_kp la_s3 la_y vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nla_kpc la_x cb la_s3 vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nla_knc la_x c la_s4 vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nla_kn la_s4 la_y vss vss nmos_lvt l=20n nfin=1 $ keeper, weak

* latch b, transparent while c is low
Nlb_ip lb_s1 b vdd vdd pmos_lvt l=20n nfin=2 $ 4 GHz at most, two-high stack
Nlb_ipc lb_x c lb_s1 vdd pmos_lvt l=20n nfin=2 $ two-high stack
Nlb_inc lb_x cb lb_s2 vss nmos_lvt l=20n nfin=2 $ two-high stack
Nlb_in lb_s2 b vss vss nmos_lvt l=20n nfin=2 $ two-high stack
Nlb_op lb_y lb_x vdd vdd pmos_lvt l=20n nfin=2 $ drives the half-cycle latch
Nlb_on lb_y lb_x vss vss nmos_lvt l=20n nfin=2 $ drives the half-cycle latch
Nlb_kp lb_s3 lb_y vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nlb_kpc lb_x cb lb_s3 vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nlb_knc lb_x c lb_s4 vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nlb_kn lb_s4 lb_y vss vss nmos_lvt l=20n nfin=1 $ keeper, weak

* delay b by half a cycle, transparent while c is high
Nlh_ip lh_s1 lb_y vdd vdd pmos_lvt l=20n nfin=2 $ 4 GHz at most, two-high stack
Nlh_ipc lh_x cb lh_s1 vdd pmos_lvt l=20n nfin=2 $ two-high stack
Nlh_inc lh_x c lh_s2 vss nmos_lvt l=20n nfin=2 $ two-high stack
Nlh_in lh_s2 lb_y vss vss nmos_lvt l=20n nfin=2 $ two-high stack
Nlh_op lh_y lh_x vdd vdd pmos_lvt l=20n nfin=2 $ drives one mux input
Nlh_on lh_y lh_x vss vss nmos_lvt l=20n nfin=2 $ drives one mux input
Nlh_kp lh_s3 lh_y vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nlh_kpc lh_x c lh_s3 vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nlh_knc lh_x cb lh_s4 vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nlh_kn lh_s4 lh_y vss vss nmos_lvt l=20n nfin=1 $ keeper, weak

* select a while c is high, b while c is low
Nma_p mx_s1 la_y vdd vdd pmos_lvt l=20n nfin=2 $ two-high stack
Nma_pc mx cb mx_s1 vdd pmos_lvt l=20n nfin=2 $ two-high stack
Nma_nc mx c mx_s2 vss nmos_lvt l=20n nfin=2 $ two-high stack
Nma_n mx_s2 la_y vss vss nmos_lvt l=20n nfin=2 $ two-high stack
Nmb_p mx_s3 lh_y vdd vdd pmos_lvt l=20n nfin=2 $ two-high stack
Nmb_pc mx c mx_s3 vdd pmos_lvt l=20n nfin=2 $ two-high stack
Nmb_nc mx cb mx_s4 vss nmos_lvt l=20n nfin=2 $ two-high stack
Nmb_n mx_s4 lh_y vss vss nmos_lvt l=20n nfin=2 $ two-high stack
Nmo_p y mx vdd vdd pmos_lvt l=20n nfin=3 $ drives the next stage latch pair
Nmo_n y mx vss vss nmos_lvt l=20n nfin=2 $ drives the next stage latch pair

* load the wires
Cw_la_x la_x vss {0.15e-15*cap_scale*wire_scale}
Cw_la_y la_y vss {0.15e-15*cap_scale*wire_scale}
Cw_lb_x lb_x vss {0.15e-15*cap_scale*wire_scale}
Cw_lb_y lb_y vss {0.15e-15*cap_scale*wire_scale}
Cw_lh_x lh_x vss {0.15e-15*cap_scale*wire_scale}
Cw_lh_y lh_y vss {0.15e-15*cap_scale*wire_scale}
Cw_mx mx vss {0.15e-15*cap_scale*wire_scale}

* Stack nodes carry the diffusion and wire capacitance that the kit's models leave out; with
* none the lane's time step collapses at ff when a data word changes under a closed latch.
Cs_la_s1 la_s1 vss {0.05e-15*cap_scale*wire_scale}
Cs_la_s2 la_s2 vss {0.05e-15*cap_scale*wire_scale}
Cs_la_s3 la_s3 vss {0.05e-15*cap_scale*wire_scale}
Cs_la_s4 la_s4 vss {0.05e-15*cap_scale*wire_scale}
Cs_lb_s1 lb_s1 vss {0.05e-15*cap_scale*wire_scale}
Cs_lb_s2 lb_s2 vss {0.05e-15*cap_scale*wire_scale}
Cs_lb_s3 lb_s3 vss {0.05e-15*cap_scale*wire_scale}
Cs_lb_s4 lb_s4 vss {0.05e-15*cap_scale*wire_scale}
Cs_lh_s1 lh_s1 vss {0.05e-15*cap_scale*wire_scale}
Cs_lh_s2 lh_s2 vss {0.05e-15*cap_scale*wire_scale}
Cs_lh_s3 lh_s3 vss {0.05e-15*cap_scale*wire_scale}
Cs_lh_s4 lh_s4 vss {0.05e-15*cap_scale*wire_scale}
Cs_mx_s1 mx_s1 vss {0.05e-15*cap_scale*wire_scale}
Cs_mx_s2 mx_s2 vss {0.05e-15*cap_scale*wire_scale}
Cs_mx_s3 mx_s3 vss {0.05e-15*cap_scale*wire_scale}
Cs_mx_s4 mx_s4 vss {0.05e-15*cap_scale*wire_scale}

.ends serialiser_mux2

.subckt serialiser d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b ck4 ck4b ck2 ck2b out vdd vss

* multiplex 8:4 at 2 GHz on the rising edge of ck2
Xs1_e0 d0 d4 ck2 ck2b e0 vdd vss serialiser_mux2
Xs1_e1 d2 d6 ck2 ck2b e1 vdd vss serialiser_mux2
Xs1_o0 d1 d5 ck2 ck2b o0 vdd vss serialiser_mux2
Xs1_o1 d3 d7 ck2 ck2b o1 vdd vss serialiser_mux2

* multiplex 4:2 at 4 GHz on the falling edge of ck4
* ck2 moves with the rising edge of ck4, so the falling edge sits in the middle of the 2 GHz data.
Xs2_e e0 e1 ck4b ck4 even vdd vss serialiser_mux2
Xs2_o o0 o1 ck4b ck4 odd vdd vss serialiser_mux2

* latch even while ck8 is low
* Even and odd are captured on the rising edge of ck8, one divider delay before ck4 moves them.
Nfa_ip fa_s1 even vdd vdd pmos_lvt l=20n nfin=3 $ 8 GHz, two-high stack
Nfa_ipc fa_x ck8 fa_s1 vdd pmos_lvt l=20n nfin=3 $ two-high stack
Nfa_inc fa_x ck8b fa_s2 vss nmos_lvt l=20n nfin=3 $ two-high stack
Nfa_in fa_s2 even vss vss nmos_lvt l=20n nfin=3 $ two-high stack
Nfa_op fa_y fa_x vdd vdd pmos_lvt l=20n nfin=3 $ drives the output mux
Nfa_on fa_y fa_x vss vss nmos_lvt l=20n nfin=3 $ drives the output mux
Nfa_kp fa_s3 fa_y vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nfa_kpc fa_x ck8b fa_s3 vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nfa_knc fa_x ck8 fa_s4 vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nfa_kn fa_s4 fa_y vss vss nmos_lvt l=20n nfin=1 $ keeper, weak

* latch odd while ck8 is low
Nfb_ip fb_s1 odd vdd vdd pmos_lvt l=20n nfin=3 $ 8 GHz, two-high stack
Nfb_ipc fb_x ck8 fb_s1 vdd pmos_lvt l=20n nfin=3 $ two-high stack
Nfb_inc fb_x ck8b fb_s2 vss nmos_lvt l=20n nfin=3 $ two-high stack
Nfb_in fb_s2 odd vss vss nmos_lvt l=20n nfin=3 $ two-high stack
Nfb_op fb_y fb_x vdd vdd pmos_lvt l=20n nfin=3 $ drives the half-cycle latch
Nfb_on fb_y fb_x vss vss nmos_lvt l=20n nfin=3 $ drives the half-cycle latch
Nfb_kp fb_s3 fb_y vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nfb_kpc fb_x ck8b fb_s3 vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nfb_knc fb_x ck8 fb_s4 vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nfb_kn fb_s4 fb_y vss vss nmos_lvt l=20n nfin=1 $ keeper, weak

* delay odd by half a cycle while ck8 is high
Nfh_ip fh_s1 fb_y vdd vdd pmos_lvt l=20n nfin=3 $ 8 GHz, two-high stack
Nfh_ipc fh_x ck8b fh_s1 vdd pmos_lvt l=20n nfin=3 $ two-high stack
Nfh_inc fh_x ck8 fh_s2 vss nmos_lvt l=20n nfin=3 $ two-high stack
Nfh_in fh_s2 fb_y vss vss nmos_lvt l=20n nfin=3 $ two-high stack
Nfh_op fh_y fh_x vdd vdd pmos_lvt l=20n nfin=3 $ drives the output mux
Nfh_on fh_y fh_x vss vss nmos_lvt l=20n nfin=3 $ drives the output mux
Nfh_kp fh_s3 fh_y vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nfh_kpc fh_x ck8 fh_s3 vdd pmos_lvt l=20n nfin=1 $ keeper, weak
Nfh_knc fh_x ck8b fh_s4 vss nmos_lvt l=20n nfin=1 $ keeper, weak
Nfh_kn fh_s4 fh_y vss vss nmos_lvt l=20n nfin=1 $ keeper, weak

* select even while ck8 is high, odd while ck8 is low
Nfma_p fm_s1 fa_y vdd vdd pmos_lvt l=20n nfin=4 $ 16 Gb/s node, two-high stack
Nfma_pc fm ck8b fm_s1 vdd pmos_lvt l=20n nfin=4 $ two-high stack
Nfma_nc fm ck8 fm_s2 vss nmos_lvt l=20n nfin=4 $ two-high stack
Nfma_n fm_s2 fa_y vss vss nmos_lvt l=20n nfin=4 $ two-high stack
Nfmb_p fm_s3 fh_y vdd vdd pmos_lvt l=20n nfin=4 $ 16 Gb/s node, two-high stack
Nfmb_pc fm ck8 fm_s3 vdd pmos_lvt l=20n nfin=4 $ two-high stack
Nfmb_nc fm ck8b fm_s4 vss nmos_lvt l=20n nfin=4 $ two-high stack
Nfmb_n fm_s4 fh_y vss vss nmos_lvt l=20n nfin=4 $ two-high stack
Nfo_p out fm vdd vdd pmos_lvt l=20n nfin=5 $ edges under 15 ps into the pre-driver
Nfo_n out fm vss vss nmos_lvt l=20n nfin=4 $ edges under 15 ps into the pre-driver

* load the wires
Cw_e0 e0 vss {0.15e-15*cap_scale*wire_scale}
Cw_e1 e1 vss {0.15e-15*cap_scale*wire_scale}
Cw_o0 o0 vss {0.15e-15*cap_scale*wire_scale}
Cw_o1 o1 vss {0.15e-15*cap_scale*wire_scale}
Cw_even even vss {0.15e-15*cap_scale*wire_scale}
Cw_odd odd vss {0.15e-15*cap_scale*wire_scale}
Cw_fa_x fa_x vss {0.15e-15*cap_scale*wire_scale}
Cw_fa_y fa_y vss {0.15e-15*cap_scale*wire_scale}
Cw_fb_x fb_x vss {0.15e-15*cap_scale*wire_scale}
Cw_fb_y fb_y vss {0.15e-15*cap_scale*wire_scale}
Cw_fh_x fh_x vss {0.15e-15*cap_scale*wire_scale}
Cw_fh_y fh_y vss {0.15e-15*cap_scale*wire_scale}
Cw_fm fm vss {0.15e-15*cap_scale*wire_scale}
Cw_out out vss {1e-15*cap_scale*wire_scale}

* stack nodes, as in the 2:1 cell
Cs_fa_s1 fa_s1 vss {0.05e-15*cap_scale*wire_scale}
Cs_fa_s2 fa_s2 vss {0.05e-15*cap_scale*wire_scale}
Cs_fa_s3 fa_s3 vss {0.05e-15*cap_scale*wire_scale}
Cs_fa_s4 fa_s4 vss {0.05e-15*cap_scale*wire_scale}
Cs_fb_s1 fb_s1 vss {0.05e-15*cap_scale*wire_scale}
Cs_fb_s2 fb_s2 vss {0.05e-15*cap_scale*wire_scale}
Cs_fb_s3 fb_s3 vss {0.05e-15*cap_scale*wire_scale}
Cs_fb_s4 fb_s4 vss {0.05e-15*cap_scale*wire_scale}
Cs_fh_s1 fh_s1 vss {0.05e-15*cap_scale*wire_scale}
Cs_fh_s2 fh_s2 vss {0.05e-15*cap_scale*wire_scale}
Cs_fh_s3 fh_s3 vss {0.05e-15*cap_scale*wire_scale}
Cs_fh_s4 fh_s4 vss {0.05e-15*cap_scale*wire_scale}
Cs_fm_s1 fm_s1 vss {0.05e-15*cap_scale*wire_scale}
Cs_fm_s2 fm_s2 vss {0.05e-15*cap_scale*wire_scale}
Cs_fm_s3 fm_s3 vss {0.05e-15*cap_scale*wire_scale}
Cs_fm_s4 fm_s4 vss {0.05e-15*cap_scale*wire_scale}

.ends serialiser
