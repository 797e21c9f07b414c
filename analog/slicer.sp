* StrongARM slicer

.subckt slicer in thr clk cal tsign t0 t1 t2 t3 t4 q qb vdd vss
+ dv_calinvn=0 dv_calinvp=0 dv_swinn=0 dv_swinp=0 dv_swthrn=0 dv_swthrp=0 dv_caln=0
+ dv_calp=0 dv_dumn=0 dv_dump=0 dv_tail=0 dv_ina=0 dv_inb=0 dv_xa=0 dv_xb=0 dv_pa=0
+ dv_pb=0 dv_rxa=0 dv_rxb=0 dv_roa=0 dv_rob=0 dv_iana=0 dv_iapa=0 dv_ibnb=0 dv_ibpb=0
+ dv_qup=0 dv_qdn=0 dv_qbup=0 dv_qbdn=0 dv_kqn=0 dv_kqp=0 dv_kqbn=0 dv_kqbp=0 dv_tsinvn=0
+ dv_tsinvp=0 dv_tinv0n=0 dv_tinv0p=0 dv_tinv1n=0 dv_tinv1p=0 dv_tinv2n=0 dv_tinv2p=0
+ dv_tinv3n=0 dv_tinv3p=0 dv_tinv4n=0 dv_tinv4p=0 dv_ena0n1=0 dv_ena0n2=0 dv_ena0p1=0
+ dv_ena0p2=0 dv_ena1n1=0 dv_ena1n2=0 dv_ena1p1=0 dv_ena1p2=0 dv_ena2n1=0 dv_ena2n2=0
+ dv_ena2p1=0 dv_ena2p2=0 dv_ena3n1=0 dv_ena3n2=0 dv_ena3p1=0 dv_ena3p2=0 dv_ena4n1=0
+ dv_ena4n2=0 dv_ena4p1=0 dv_ena4p2=0 dv_enb0n1=0 dv_enb0n2=0 dv_enb0p1=0 dv_enb0p2=0
+ dv_enb1n1=0 dv_enb1n2=0 dv_enb1p1=0 dv_enb1p2=0 dv_enb2n1=0 dv_enb2n2=0 dv_enb2p1=0
+ dv_enb2p2=0 dv_enb3n1=0 dv_enb3n2=0 dv_enb3p1=0 dv_enb3p2=0 dv_enb4n1=0 dv_enb4n2=0
+ dv_enb4p1=0 dv_enb4p2=0 dv_ta0=0 dv_ta1=0 dv_ta2=0 dv_ta3=0 dv_ta4=0 dv_tb0=0 dv_tb1=0
+ dv_tb2=0 dv_tb3=0 dv_tb4=0

* cal inverter
Ncalinvn calb cal vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_calinvn} $ static level
Ncalinvp calb cal vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_calinvp} $ static level

* input series switches
Nswinn in calb gi vss nmos_lvt l=20n nfin=3 delvtrand={dv_swinn} $ low end of the input swing
Nswinp in cal gi vdd pmos_lvt l=20n nfin=6 delvtrand={dv_swinp} $ carries the 0.5 to 0.7 V swing, RC of a few ps
Nswthrn thr vdd gt vss nmos_lvt l=20n nfin=3 delvtrand={dv_swthrn} $ always on, matches the in path
Nswthrp thr vss gt vdd pmos_lvt l=20n nfin=6 delvtrand={dv_swthrp} $ always on, matches the in path

* cal switch, thr onto the in-side gate
Ncaln thr cal gi vss nmos_lvt l=20n nfin=3 delvtrand={dv_caln} $ same as the in switch, so kickback matches in cal mode
Ncalp thr calb gi vdd pmos_lvt l=20n nfin=6 delvtrand={dv_calp} $ same as the in switch, so kickback matches in cal mode
Ndumn thr vss gt vss nmos_lvt l=20n nfin=3 delvtrand={dv_dumn} $ off copy of the cal switch, balances gate load
Ndump thr vdd gt vdd pmos_lvt l=20n nfin=6 delvtrand={dv_dump} $ off copy of the cal switch, balances gate load

* StrongARM core
Ntail tail clk vss vss nmos_lvt l=20n nfin=16 delvtrand={dv_tail} $ integration current for 60 ps at ss
Nina xa gi tail vss nmos_lvt l=20n nfin=20 delvtrand={dv_ina} $ gm and offset sigma
Ninb xb gt tail vss nmos_lvt l=20n nfin=20 delvtrand={dv_inb} $ gm and offset sigma
Nxa oa ob xa vss nmos_lvt l=20n nfin=8 delvtrand={dv_xa} $ regeneration
Nxb ob oa xb vss nmos_lvt l=20n nfin=8 delvtrand={dv_xb} $ regeneration
Npa oa ob vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dv_pa} $ regeneration, restores the high side
Npb ob oa vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dv_pb} $ regeneration, restores the high side
Nrxa xa clk vdd vdd pmos_lvt l=20n nfin=8 delvtrand={dv_rxa} $ precharges the trim bank too
Nrxb xb clk vdd vdd pmos_lvt l=20n nfin=8 delvtrand={dv_rxb} $ precharges the trim bank too
Nroa oa clk vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dv_roa} $ precharge in 60 ps
Nrob ob clk vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dv_rob} $ precharge in 60 ps

* output inverters
Niana ai oa vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_iana} $ light load on oa
Niapa ai oa vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_iapa} $ light load on oa
Nibnb bi ob vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ibnb} $ light load on ob
Nibpb bi ob vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dv_ibpb} $ light load on ob

* SR latch, holds through precharge
Nqup q oa vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dv_qup} $ sets q, beats the keeper
Nqdn q bi vss vss nmos_lvt l=20n nfin=3 delvtrand={dv_qdn} $ resets q, beats the keeper
Nqbup qb ob vdd vdd pmos_lvt l=20n nfin=4 delvtrand={dv_qbup} $ sets qb, beats the keeper
Nqbdn qb ai vss vss nmos_lvt l=20n nfin=3 delvtrand={dv_qbdn} $ resets qb, beats the keeper
Nkqn q qb vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_kqn} $ weak keeper
Nkqp q qb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_kqp} $ weak keeper
Nkqbn qb q vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_kqbn} $ weak keeper
Nkqbp qb q vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_kqbp} $ weak keeper

* trim decode
Ntsinvn tsb tsign vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_tsinvn} $ static level
Ntsinvp tsb tsign vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_tsinvp} $ static level
Ntinv0n tb0 t0 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_tinv0n} $ static level
Ntinv0p tb0 t0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_tinv0p} $ static level
Ntinv1n tb1 t1 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_tinv1n} $ static level
Ntinv1p tb1 t1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_tinv1p} $ static level
Ntinv2n tb2 t2 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_tinv2n} $ static level
Ntinv2p tb2 t2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_tinv2p} $ static level
Ntinv3n tb3 t3 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_tinv3n} $ static level
Ntinv3p tb3 t3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_tinv3p} $ static level
Ntinv4n tb4 t4 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_tinv4n} $ static level
Ntinv4p tb4 t4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_tinv4p} $ static level
Nena0n1 ena0 tb0 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena0n1} $ static level
Nena0n2 ena0 tsb vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena0n2} $ static level
Nena0p1 pea0 tb0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_ena0p1} $ static level
Nena0p2 ena0 tsb pea0 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_ena0p2} $ static level
Nena1n1 ena1 tb1 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena1n1} $ static level
Nena1n2 ena1 tsb vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena1n2} $ static level
Nena1p1 pea1 tb1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_ena1p1} $ static level
Nena1p2 ena1 tsb pea1 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_ena1p2} $ static level
Nena2n1 ena2 tb2 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena2n1} $ static level
Nena2n2 ena2 tsb vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena2n2} $ static level
Nena2p1 pea2 tb2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_ena2p1} $ static level
Nena2p2 ena2 tsb pea2 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_ena2p2} $ static level
Nena3n1 ena3 tb3 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena3n1} $ static level
Nena3n2 ena3 tsb vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena3n2} $ static level
Nena3p1 pea3 tb3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_ena3p1} $ static level
Nena3p2 ena3 tsb pea3 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_ena3p2} $ static level
Nena4n1 ena4 tb4 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena4n1} $ static level
Nena4n2 ena4 tsb vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ena4n2} $ static level
Nena4p1 pea4 tb4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_ena4p1} $ static level
Nena4p2 ena4 tsb pea4 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_ena4p2} $ static level
Nenb0n1 enb0 tb0 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb0n1} $ static level
Nenb0n2 enb0 tsign vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb0n2} $ static level
Nenb0p1 peb0 tb0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_enb0p1} $ static level
Nenb0p2 enb0 tsign peb0 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_enb0p2} $ static level
Nenb1n1 enb1 tb1 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb1n1} $ static level
Nenb1n2 enb1 tsign vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb1n2} $ static level
Nenb1p1 peb1 tb1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_enb1p1} $ static level
Nenb1p2 enb1 tsign peb1 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_enb1p2} $ static level
Nenb2n1 enb2 tb2 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb2n1} $ static level
Nenb2n2 enb2 tsign vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb2n2} $ static level
Nenb2p1 peb2 tb2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_enb2p1} $ static level
Nenb2p2 enb2 tsign peb2 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_enb2p2} $ static level
Nenb3n1 enb3 tb3 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb3n1} $ static level
Nenb3n2 enb3 tsign vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb3n2} $ static level
Nenb3p1 peb3 tb3 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_enb3p1} $ static level
Nenb3p2 enb3 tsign peb3 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_enb3p2} $ static level
Nenb4n1 enb4 tb4 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb4n1} $ static level
Nenb4n2 enb4 tsign vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_enb4n2} $ static level
Nenb4p1 peb4 tb4 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={dv_enb4p1} $ static level
Nenb4p2 enb4 tsign peb4 vdd pmos_lvt l=20n nfin=1 delvtrand={dv_enb4p2} $ static level

* trim capacitors on the integrating nodes
Cta0 xa ca0 {0.24e-15*cap_scale}
Cta1 xa ca1 {0.48e-15*cap_scale}
Cta2 xa ca2 {0.96e-15*cap_scale}
Cta3 xa ca3 {1.92e-15*cap_scale}
Cta4 xa ca4 {3.84e-15*cap_scale}
Nta0 ca0 ena0 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_ta0} $ scales with its capacitor so weights stay binary
Nta1 ca1 ena1 vss vss nmos_lvt l=20n nfin=2 delvtrand={dv_ta1} $ scales with its capacitor so weights stay binary
Nta2 ca2 ena2 vss vss nmos_lvt l=20n nfin=4 delvtrand={dv_ta2} $ scales with its capacitor so weights stay binary
Nta3 ca3 ena3 vss vss nmos_lvt l=20n nfin=8 delvtrand={dv_ta3} $ scales with its capacitor so weights stay binary
Nta4 ca4 ena4 vss vss nmos_lvt l=20n nfin=16 delvtrand={dv_ta4} $ scales with its capacitor so weights stay binary
Ctb0 xb cb0 {0.24e-15*cap_scale}
Ctb1 xb cb1 {0.48e-15*cap_scale}
Ctb2 xb cb2 {0.96e-15*cap_scale}
Ctb3 xb cb3 {1.92e-15*cap_scale}
Ctb4 xb cb4 {3.84e-15*cap_scale}
Ntb0 cb0 enb0 vss vss nmos_lvt l=20n nfin=1 delvtrand={dv_tb0} $ scales with its capacitor so weights stay binary
Ntb1 cb1 enb1 vss vss nmos_lvt l=20n nfin=2 delvtrand={dv_tb1} $ scales with its capacitor so weights stay binary
Ntb2 cb2 enb2 vss vss nmos_lvt l=20n nfin=4 delvtrand={dv_tb2} $ scales with its capacitor so weights stay binary
Ntb3 cb3 enb3 vss vss nmos_lvt l=20n nfin=8 delvtrand={dv_tb3} $ scales with its capacitor so weights stay binary
Ntb4 cb4 enb4 vss vss nmos_lvt l=20n nfin=16 delvtrand={dv_tb4} $ scales with its capacitor so weights stay binary

* pad each bit node to 2^k unit-cell wire loads, so bit weights stay binary
Cpa1 ca1 vss {1*0.15e-15*cap_scale*wire_scale}
Cpa2 ca2 vss {3*0.15e-15*cap_scale*wire_scale}
Cpa3 ca3 vss {7*0.15e-15*cap_scale*wire_scale}
Cpa4 ca4 vss {15*0.15e-15*cap_scale*wire_scale}
Cpb1 cb1 vss {1*0.15e-15*cap_scale*wire_scale}
Cpb2 cb2 vss {3*0.15e-15*cap_scale*wire_scale}
Cpb3 cb3 vss {7*0.15e-15*cap_scale*wire_scale}
Cpb4 cb4 vss {15*0.15e-15*cap_scale*wire_scale}

* wire loads
Cw_calb calb vss {0.15e-15*cap_scale*wire_scale}
Cw_gi gi vss {0.15e-15*cap_scale*wire_scale}
Cw_gt gt vss {0.15e-15*cap_scale*wire_scale}
Cw_tail tail vss {0.15e-15*cap_scale*wire_scale}
Cw_xa xa vss {0.15e-15*cap_scale*wire_scale}
Cw_xb xb vss {0.15e-15*cap_scale*wire_scale}
Cw_oa oa vss {0.15e-15*cap_scale*wire_scale}
Cw_ob ob vss {0.15e-15*cap_scale*wire_scale}
Cw_ai ai vss {0.15e-15*cap_scale*wire_scale}
Cw_bi bi vss {0.15e-15*cap_scale*wire_scale}
Cw_tsb tsb vss {0.15e-15*cap_scale*wire_scale}
Cw_ca0 ca0 vss {0.15e-15*cap_scale*wire_scale}
Cw_ca1 ca1 vss {0.15e-15*cap_scale*wire_scale}
Cw_ca2 ca2 vss {0.15e-15*cap_scale*wire_scale}
Cw_ca3 ca3 vss {0.15e-15*cap_scale*wire_scale}
Cw_ca4 ca4 vss {0.15e-15*cap_scale*wire_scale}
Cw_cb0 cb0 vss {0.15e-15*cap_scale*wire_scale}
Cw_cb1 cb1 vss {0.15e-15*cap_scale*wire_scale}
Cw_cb2 cb2 vss {0.15e-15*cap_scale*wire_scale}
Cw_cb3 cb3 vss {0.15e-15*cap_scale*wire_scale}
Cw_cb4 cb4 vss {0.15e-15*cap_scale*wire_scale}
Cw_tb0 tb0 vss {0.15e-15*cap_scale*wire_scale}
Cw_tb1 tb1 vss {0.15e-15*cap_scale*wire_scale}
Cw_tb2 tb2 vss {0.15e-15*cap_scale*wire_scale}
Cw_tb3 tb3 vss {0.15e-15*cap_scale*wire_scale}
Cw_tb4 tb4 vss {0.15e-15*cap_scale*wire_scale}
Cw_ena0 ena0 vss {0.15e-15*cap_scale*wire_scale}
Cw_pea0 pea0 vss {0.15e-15*cap_scale*wire_scale}
Cw_ena1 ena1 vss {0.15e-15*cap_scale*wire_scale}
Cw_pea1 pea1 vss {0.15e-15*cap_scale*wire_scale}
Cw_ena2 ena2 vss {0.15e-15*cap_scale*wire_scale}
Cw_pea2 pea2 vss {0.15e-15*cap_scale*wire_scale}
Cw_ena3 ena3 vss {0.15e-15*cap_scale*wire_scale}
Cw_pea3 pea3 vss {0.15e-15*cap_scale*wire_scale}
Cw_ena4 ena4 vss {0.15e-15*cap_scale*wire_scale}
Cw_pea4 pea4 vss {0.15e-15*cap_scale*wire_scale}
Cw_enb0 enb0 vss {0.15e-15*cap_scale*wire_scale}
Cw_peb0 peb0 vss {0.15e-15*cap_scale*wire_scale}
Cw_enb1 enb1 vss {0.15e-15*cap_scale*wire_scale}
Cw_peb1 peb1 vss {0.15e-15*cap_scale*wire_scale}
Cw_enb2 enb2 vss {0.15e-15*cap_scale*wire_scale}
Cw_peb2 peb2 vss {0.15e-15*cap_scale*wire_scale}
Cw_enb3 enb3 vss {0.15e-15*cap_scale*wire_scale}
Cw_peb3 peb3 vss {0.15e-15*cap_scale*wire_scale}
Cw_enb4 enb4 vss {0.15e-15*cap_scale*wire_scale}
Cw_peb4 peb4 vss {0.15e-15*cap_scale*wire_scale}
Cw_q q vss {1e-15*cap_scale*wire_scale}
Cw_qb qb vss {1e-15*cap_scale*wire_scale}

.ends slicer
