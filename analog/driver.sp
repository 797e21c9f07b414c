* Driver

.subckt driver data enable code0 code1 code2 code3 code4 pad vdd vss

* buffer the input
* The buffer ends inverted, so the pull-down and pull-up paths are both two stages from it.
Nin1_p din1 data vdd vdd pmos_lvt l=20n nfin=2 $ light load on the serialiser output
Nin1_n din1 data vss vss nmos_lvt l=20n nfin=2 $ light load on the serialiser output
Nin2_p din2 din1 vdd vdd pmos_lvt l=20n nfin=7 $ fanout about 3
Nin2_n din2 din1 vss vss nmos_lvt l=20n nfin=5 $ fanout about 3
Nin3_p datab din2 vdd vdd pmos_lvt l=20n nfin=20 $ fans out to twelve leg gates
Nin3_n datab din2 vss vss nmos_lvt l=20n nfin=16 $ fans out to twelve leg gates

* decode the segment enables
Nenb_p en_baseb enable vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum size
Nenb_n en_baseb enable vss vss nmos_lvt l=20n nfin=1 $ static, minimum size
Nen_p en_base en_baseb vdd vdd pmos_lvt l=20n nfin=2 $ static, drives two gates
Nen_n en_base en_baseb vss vss nmos_lvt l=20n nfin=2 $ static, drives two gates
Nens0_p1 en_s0b enable vdd vdd pmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens0_p2 en_s0b code0 vdd vdd pmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens0_n1 en_s0b enable ens0_s vss nmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens0_n2 ens0_s code0 vss vss nmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens0_ip en_s0 en_s0b vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum size
Nens0_in en_s0 en_s0b vss vss nmos_lvt l=20n nfin=1 $ static, minimum size
Nens1_p1 en_s1b enable vdd vdd pmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens1_p2 en_s1b code1 vdd vdd pmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens1_n1 en_s1b enable ens1_s vss nmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens1_n2 ens1_s code1 vss vss nmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens1_ip en_s1 en_s1b vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum size
Nens1_in en_s1 en_s1b vss vss nmos_lvt l=20n nfin=1 $ static, minimum size
Nens2_p1 en_s2b enable vdd vdd pmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens2_p2 en_s2b code2 vdd vdd pmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens2_n1 en_s2b enable ens2_s vss nmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens2_n2 ens2_s code2 vss vss nmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens2_ip en_s2 en_s2b vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum size
Nens2_in en_s2 en_s2b vss vss nmos_lvt l=20n nfin=1 $ static, minimum size
Nens3_p1 en_s3b enable vdd vdd pmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens3_p2 en_s3b code3 vdd vdd pmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens3_n1 en_s3b enable ens3_s vss nmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens3_n2 ens3_s code3 vss vss nmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens3_ip en_s3 en_s3b vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum size
Nens3_in en_s3 en_s3b vss vss nmos_lvt l=20n nfin=1 $ static, minimum size
Nens4_p1 en_s4b enable vdd vdd pmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens4_p2 en_s4b code4 vdd vdd pmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens4_n1 en_s4b enable ens4_s vss nmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens4_n2 ens4_s code4 vss vss nmos_lvt l=20n nfin=1 $ static NAND, minimum size
Nens4_ip en_s4 en_s4b vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum size
Nens4_in en_s4 en_s4b vss vss nmos_lvt l=20n nfin=1 $ static, minimum size

* drive base legs, on whenever enabled
Npdbase_gp pdbase_n datab vdd vdd pmos_lvt l=20n nfin=6 $ NAND, fanout about 4
Npdbase_gpe pdbase_n en_base vdd vdd pmos_lvt l=20n nfin=6 $ NAND, fanout about 4
Npdbase_gn pdbase_n datab pdbase_s vss nmos_lvt l=20n nfin=10 $ NAND, fanout about 4
Npdbase_gne pdbase_s en_base vss vss nmos_lvt l=20n nfin=10 $ NAND, fanout about 4
Npdbase_fp pdbase pdbase_n vdd vdd pmos_lvt l=20n nfin=32 $ fanout about 4 into the leg gate
Npdbase_fn pdbase pdbase_n vss vss nmos_lvt l=20n nfin=21 $ fanout about 4 into the leg gate
Npubase_gpe pubase_s en_baseb vdd vdd pmos_lvt l=20n nfin=12 $ NOR, fanout about 4
Npubase_gp pubase_n datab pubase_s vdd pmos_lvt l=20n nfin=12 $ NOR, fanout about 4
Npubase_gn pubase_n datab vss vss nmos_lvt l=20n nfin=4 $ NOR, fanout about 4
Npubase_gne pubase_n en_baseb vss vss nmos_lvt l=20n nfin=4 $ NOR, fanout about 4
Npubase_fp pubase pubase_n vdd vdd pmos_lvt l=20n nfin=29 $ fanout about 4 into the leg gate
Npubase_fn pubase pubase_n vss vss nmos_lvt l=20n nfin=29 $ fanout about 4 into the leg gate
Nlegbase_n ndbase pdbase vss vss nmos_lvt l=20n nfin=208 $ 16 x 13 fins, about 15 of the 40 ohm at mid-code
Rlegbase_n pad ndbase {50*res_scale} $ 25 of the 40 ohm, keeps the leg near linear at VDD/2
Nlegbase_p pu_dbase pubase vdd vdd pmos_lvt l=20n nfin=272 $ 16 x 17 fins, matched to the pull-down at tt
Rlegbase_p pad pu_dbase {50*res_scale} $ 25 of the 40 ohm, keeps the leg near linear at VDD/2

* drive legs of weight 1
Npds0_gp pds0_n datab vdd vdd pmos_lvt l=20n nfin=1 $ NAND, fanout about 4
Npds0_gpe pds0_n en_s0 vdd vdd pmos_lvt l=20n nfin=1 $ NAND, fanout about 4
Npds0_gn pds0_n datab pds0_s vss nmos_lvt l=20n nfin=1 $ NAND, fanout about 4
Npds0_gne pds0_s en_s0 vss vss nmos_lvt l=20n nfin=1 $ NAND, fanout about 4
Npds0_fp pds0 pds0_n vdd vdd pmos_lvt l=20n nfin=2 $ fanout about 4 into the leg gate
Npds0_fn pds0 pds0_n vss vss nmos_lvt l=20n nfin=1 $ fanout about 4 into the leg gate
Npus0_gpe pus0_s en_s0b vdd vdd pmos_lvt l=20n nfin=1 $ NOR, fanout about 4
Npus0_gp pus0_n datab pus0_s vdd pmos_lvt l=20n nfin=1 $ NOR, fanout about 4
Npus0_gn pus0_n datab vss vss nmos_lvt l=20n nfin=1 $ NOR, fanout about 4
Npus0_gne pus0_n en_s0b vss vss nmos_lvt l=20n nfin=1 $ NOR, fanout about 4
Npus0_fp pus0 pus0_n vdd vdd pmos_lvt l=20n nfin=2 $ fanout about 4 into the leg gate
Npus0_fn pus0 pus0_n vss vss nmos_lvt l=20n nfin=2 $ fanout about 4 into the leg gate
Nlegs0_n nds0 pds0 vss vss nmos_lvt l=20n nfin=13 $ 1 x 13 fins, about 15 of the 40 ohm at mid-code
Rlegs0_n pad nds0 {800*res_scale} $ 25 of the 40 ohm, keeps the leg near linear at VDD/2
Nlegs0_p pu_ds0 pus0 vdd vdd pmos_lvt l=20n nfin=17 $ 1 x 17 fins, matched to the pull-down at tt
Rlegs0_p pad pu_ds0 {800*res_scale} $ 25 of the 40 ohm, keeps the leg near linear at VDD/2

* drive legs of weight 2
Npds1_gp pds1_n datab vdd vdd pmos_lvt l=20n nfin=1 $ NAND, fanout about 4
Npds1_gpe pds1_n en_s1 vdd vdd pmos_lvt l=20n nfin=1 $ NAND, fanout about 4
Npds1_gn pds1_n datab pds1_s vss nmos_lvt l=20n nfin=2 $ NAND, fanout about 4
Npds1_gne pds1_s en_s1 vss vss nmos_lvt l=20n nfin=2 $ NAND, fanout about 4
Npds1_fp pds1 pds1_n vdd vdd pmos_lvt l=20n nfin=4 $ fanout about 4 into the leg gate
Npds1_fn pds1 pds1_n vss vss nmos_lvt l=20n nfin=3 $ fanout about 4 into the leg gate
Npus1_gpe pus1_s en_s1b vdd vdd pmos_lvt l=20n nfin=2 $ NOR, fanout about 4
Npus1_gp pus1_n datab pus1_s vdd pmos_lvt l=20n nfin=2 $ NOR, fanout about 4
Npus1_gn pus1_n datab vss vss nmos_lvt l=20n nfin=1 $ NOR, fanout about 4
Npus1_gne pus1_n en_s1b vss vss nmos_lvt l=20n nfin=1 $ NOR, fanout about 4
Npus1_fp pus1 pus1_n vdd vdd pmos_lvt l=20n nfin=4 $ fanout about 4 into the leg gate
Npus1_fn pus1 pus1_n vss vss nmos_lvt l=20n nfin=4 $ fanout about 4 into the leg gate
Nlegs1_n nds1 pds1 vss vss nmos_lvt l=20n nfin=26 $ 2 x 13 fins, about 15 of the 40 ohm at mid-code
Rlegs1_n pad nds1 {400*res_scale} $ 25 of the 40 ohm, keeps the leg near linear at VDD/2
Nlegs1_p pu_ds1 pus1 vdd vdd pmos_lvt l=20n nfin=34 $ 2 x 17 fins, matched to the pull-down at tt
Rlegs1_p pad pu_ds1 {400*res_scale} $ 25 of the 40 ohm, keeps the leg near linear at VDD/2

* drive legs of weight 4
Npds2_gp pds2_n datab vdd vdd pmos_lvt l=20n nfin=2 $ NAND, fanout about 4
Npds2_gpe pds2_n en_s2 vdd vdd pmos_lvt l=20n nfin=2 $ NAND, fanout about 4
Npds2_gn pds2_n datab pds2_s vss nmos_lvt l=20n nfin=3 $ NAND, fanout about 4
Npds2_gne pds2_s en_s2 vss vss nmos_lvt l=20n nfin=3 $ NAND, fanout about 4
Npds2_fp pds2 pds2_n vdd vdd pmos_lvt l=20n nfin=8 $ fanout about 4 into the leg gate
Npds2_fn pds2 pds2_n vss vss nmos_lvt l=20n nfin=5 $ fanout about 4 into the leg gate
Npus2_gpe pus2_s en_s2b vdd vdd pmos_lvt l=20n nfin=3 $ NOR, fanout about 4
Npus2_gp pus2_n datab pus2_s vdd pmos_lvt l=20n nfin=3 $ NOR, fanout about 4
Npus2_gn pus2_n datab vss vss nmos_lvt l=20n nfin=1 $ NOR, fanout about 4
Npus2_gne pus2_n en_s2b vss vss nmos_lvt l=20n nfin=1 $ NOR, fanout about 4
Npus2_fp pus2 pus2_n vdd vdd pmos_lvt l=20n nfin=7 $ fanout about 4 into the leg gate
Npus2_fn pus2 pus2_n vss vss nmos_lvt l=20n nfin=7 $ fanout about 4 into the leg gate
Nlegs2_n nds2 pds2 vss vss nmos_lvt l=20n nfin=52 $ 4 x 13 fins, about 15 of the 40 ohm at mid-code
Rlegs2_n pad nds2 {200*res_scale} $ 25 of the 40 ohm, keeps the leg near linear at VDD/2
Nlegs2_p pu_ds2 pus2 vdd vdd pmos_lvt l=20n nfin=68 $ 4 x 17 fins, matched to the pull-down at tt
Rlegs2_p pad pu_ds2 {200*res_scale} $ 25 of the 40 ohm, keeps the leg near linear at VDD/2

* drive legs of weight 8
Npds3_gp pds3_n datab vdd vdd pmos_lvt l=20n nfin=3 $ NAND, fanout about 4
Npds3_gpe pds3_n en_s3 vdd vdd pmos_lvt l=20n nfin=3 $ NAND, fanout about 4
Npds3_gn pds3_n datab pds3_s vss nmos_lvt l=20n nfin=5 $ NAND, fanout about 4
Npds3_gne pds3_s en_s3 vss vss nmos_lvt l=20n nfin=5 $ NAND, fanout about 4
Npds3_fp pds3 pds3_n vdd vdd pmos_lvt l=20n nfin=16 $ fanout about 4 into the leg gate
Npds3_fn pds3 pds3_n vss vss nmos_lvt l=20n nfin=10 $ fanout about 4 into the leg gate
Npus3_gpe pus3_s en_s3b vdd vdd pmos_lvt l=20n nfin=6 $ NOR, fanout about 4
Npus3_gp pus3_n datab pus3_s vdd pmos_lvt l=20n nfin=6 $ NOR, fanout about 4
Npus3_gn pus3_n datab vss vss nmos_lvt l=20n nfin=2 $ NOR, fanout about 4
Npus3_gne pus3_n en_s3b vss vss nmos_lvt l=20n nfin=2 $ NOR, fanout about 4
Npus3_fp pus3 pus3_n vdd vdd pmos_lvt l=20n nfin=14 $ fanout about 4 into the leg gate
Npus3_fn pus3 pus3_n vss vss nmos_lvt l=20n nfin=14 $ fanout about 4 into the leg gate
Nlegs3_n nds3 pds3 vss vss nmos_lvt l=20n nfin=104 $ 8 x 13 fins, about 15 of the 40 ohm at mid-code
Rlegs3_n pad nds3 {100*res_scale} $ 25 of the 40 ohm, keeps the leg near linear at VDD/2
Nlegs3_p pu_ds3 pus3 vdd vdd pmos_lvt l=20n nfin=136 $ 8 x 17 fins, matched to the pull-down at tt
Rlegs3_p pad pu_ds3 {100*res_scale} $ 25 of the 40 ohm, keeps the leg near linear at VDD/2

* drive legs of weight 16
Npds4_gp pds4_n datab vdd vdd pmos_lvt l=20n nfin=6 $ NAND, fanout about 4
Npds4_gpe pds4_n en_s4 vdd vdd pmos_lvt l=20n nfin=6 $ NAND, fanout about 4
Npds4_gn pds4_n datab pds4_s vss nmos_lvt l=20n nfin=10 $ NAND, fanout about 4
Npds4_gne pds4_s en_s4 vss vss nmos_lvt l=20n nfin=10 $ NAND, fanout about 4
Npds4_fp pds4 pds4_n vdd vdd pmos_lvt l=20n nfin=32 $ fanout about 4 into the leg gate
Npds4_fn pds4 pds4_n vss vss nmos_lvt l=20n nfin=21 $ fanout about 4 into the leg gate
Npus4_gpe pus4_s en_s4b vdd vdd pmos_lvt l=20n nfin=12 $ NOR, fanout about 4
Npus4_gp pus4_n datab pus4_s vdd pmos_lvt l=20n nfin=12 $ NOR, fanout about 4
Npus4_gn pus4_n datab vss vss nmos_lvt l=20n nfin=4 $ NOR, fanout about 4
Npus4_gne pus4_n en_s4b vss vss nmos_lvt l=20n nfin=4 $ NOR, fanout about 4
Npus4_fp pus4 pus4_n vdd vdd pmos_lvt l=20n nfin=29 $ fanout about 4 into the leg gate
Npus4_fn pus4 pus4_n vss vss nmos_lvt l=20n nfin=29 $ fanout about 4 into the leg gate
Nlegs4_n nds4 pds4 vss vss nmos_lvt l=20n nfin=208 $ 16 x 13 fins, about 15 of the 40 ohm at mid-code
Rlegs4_n pad nds4 {50*res_scale} $ 25 of the 40 ohm, keeps the leg near linear at VDD/2
Nlegs4_p pu_ds4 pus4 vdd vdd pmos_lvt l=20n nfin=272 $ 16 x 17 fins, matched to the pull-down at tt
Rlegs4_p pad pu_ds4 {50*res_scale} $ 25 of the 40 ohm, keeps the leg near linear at VDD/2

* load the wires
Cw_din1 din1 vss {0.15e-15*cap_scale*wire_scale}
Cw_din2 din2 vss {0.15e-15*cap_scale*wire_scale}
Cw_datab datab vss {0.15e-15*cap_scale*wire_scale}
Cw_en_baseb en_baseb vss {0.15e-15*cap_scale*wire_scale}
Cw_en_base en_base vss {0.15e-15*cap_scale*wire_scale}
Cw_en_s0b en_s0b vss {0.15e-15*cap_scale*wire_scale}
Cw_en_s0 en_s0 vss {0.15e-15*cap_scale*wire_scale}
Cw_en_s1b en_s1b vss {0.15e-15*cap_scale*wire_scale}
Cw_en_s1 en_s1 vss {0.15e-15*cap_scale*wire_scale}
Cw_en_s2b en_s2b vss {0.15e-15*cap_scale*wire_scale}
Cw_en_s2 en_s2 vss {0.15e-15*cap_scale*wire_scale}
Cw_en_s3b en_s3b vss {0.15e-15*cap_scale*wire_scale}
Cw_en_s3 en_s3 vss {0.15e-15*cap_scale*wire_scale}
Cw_en_s4b en_s4b vss {0.15e-15*cap_scale*wire_scale}
Cw_en_s4 en_s4 vss {0.15e-15*cap_scale*wire_scale}
Cw_pdbase_n pdbase_n vss {0.15e-15*cap_scale*wire_scale}
Cw_pdbase pdbase vss {0.15e-15*cap_scale*wire_scale}
Cw_pubase_n pubase_n vss {0.15e-15*cap_scale*wire_scale}
Cw_pubase pubase vss {0.15e-15*cap_scale*wire_scale}
Cw_ndbase ndbase vss {0.15e-15*cap_scale*wire_scale}
Cw_pu_dbase pu_dbase vss {0.15e-15*cap_scale*wire_scale}
Cw_pds0_n pds0_n vss {0.15e-15*cap_scale*wire_scale}
Cw_pds0 pds0 vss {0.15e-15*cap_scale*wire_scale}
Cw_pus0_n pus0_n vss {0.15e-15*cap_scale*wire_scale}
Cw_pus0 pus0 vss {0.15e-15*cap_scale*wire_scale}
Cw_nds0 nds0 vss {0.15e-15*cap_scale*wire_scale}
Cw_pu_ds0 pu_ds0 vss {0.15e-15*cap_scale*wire_scale}
Cw_pds1_n pds1_n vss {0.15e-15*cap_scale*wire_scale}
Cw_pds1 pds1 vss {0.15e-15*cap_scale*wire_scale}
Cw_pus1_n pus1_n vss {0.15e-15*cap_scale*wire_scale}
Cw_pus1 pus1 vss {0.15e-15*cap_scale*wire_scale}
Cw_nds1 nds1 vss {0.15e-15*cap_scale*wire_scale}
Cw_pu_ds1 pu_ds1 vss {0.15e-15*cap_scale*wire_scale}
Cw_pds2_n pds2_n vss {0.15e-15*cap_scale*wire_scale}
Cw_pds2 pds2 vss {0.15e-15*cap_scale*wire_scale}
Cw_pus2_n pus2_n vss {0.15e-15*cap_scale*wire_scale}
Cw_pus2 pus2 vss {0.15e-15*cap_scale*wire_scale}
Cw_nds2 nds2 vss {0.15e-15*cap_scale*wire_scale}
Cw_pu_ds2 pu_ds2 vss {0.15e-15*cap_scale*wire_scale}
Cw_pds3_n pds3_n vss {0.15e-15*cap_scale*wire_scale}
Cw_pds3 pds3 vss {0.15e-15*cap_scale*wire_scale}
Cw_pus3_n pus3_n vss {0.15e-15*cap_scale*wire_scale}
Cw_pus3 pus3 vss {0.15e-15*cap_scale*wire_scale}
Cw_nds3 nds3 vss {0.15e-15*cap_scale*wire_scale}
Cw_pu_ds3 pu_ds3 vss {0.15e-15*cap_scale*wire_scale}
Cw_pds4_n pds4_n vss {0.15e-15*cap_scale*wire_scale}
Cw_pds4 pds4 vss {0.15e-15*cap_scale*wire_scale}
Cw_pus4_n pus4_n vss {0.15e-15*cap_scale*wire_scale}
Cw_pus4 pus4 vss {0.15e-15*cap_scale*wire_scale}
Cw_nds4 nds4 vss {0.15e-15*cap_scale*wire_scale}
Cw_pu_ds4 pu_ds4 vss {0.15e-15*cap_scale*wire_scale}
Cw_pad pad vss {1e-15*cap_scale*wire_scale}

.ends driver
